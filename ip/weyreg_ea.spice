.subckt weyreg_ea VIN VSS EN MODE VREF FB VG NBIAS TAIL

* enable and mode inverters
xinv_en_p enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_en_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_eni_p eni enb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_eni_n eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mb_p modeb MODE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mb_n modeb MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_p modei modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_n modei modeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, two halves a side for the common-centroid quad, in the drawn 10 um fingers
* lvt and 80/4 a side: 53 mV of tail at ss, -40 C, 1.62 V in full mode, and 4 um so that the
* output conductance moves little with VDS; the two halves differ in VDS by up to 0.3 V at
* light load, and at 2 um that difference cost PSRR at DC at sf, -40 C (47 dB at 50 uA)
xn_in1a mirror FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in1b mirror FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2a VG VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2b VG VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load on VIN, so VG follows input ripple
* wide, so the diode side sits near the middle of VG's range over load, which balances the pair's
* two output conductances, and 2 um long for its own output conductance; 36 um keeps it nearer weak
* inversion, so that its offset moves the loop's gain at DC little as the tail follows the load: at
* 24 um a sample near 3 sigma turned the full loop's gain at DC negative at ss, -40 C, 2.4 mA (note
* on the start-up copy)
xp_diode mirror mirror VIN VIN sky130_fd_pr__pfet_01v8 w=36 l=2 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp_out VG mirror VIN VIN sky130_fd_pr__pfet_01v8 w=36 l=2 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58

* fixed tail: 2/4 gives 0.22 of a bias unit, 110 nA, and the mode leg one 4/1 unit more in full mode;
* the rest of the tail follows the load on TAIL, so the crossover tracks the output pole
* 2/4 holds its ratio to the 4/1 unit within 4 % over process and temperature, where a 1/1
* device moved by 30 % and starved the eco tail at -40 C; a 2/1 finger falls in a bin whose ff
* model card is invalid
xn_tail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the switch sits under the leg and turns on over about a microsecond: a fast tail step
* couples through the pair's gates onto FB and VREF unequally and kicks VG
xn_leg TAIL NBIAS leg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide switch: 20 uV across it at the leg's 0.3 uA at ss, -40 C, 5 mA, where the tail node has 76 mV
xn_leg_switch leg leg_enable VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slow leg enable: long inverter into a gate capacitor
xp_ramp leg_enable modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ramp leg_enable modeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ramp_cap VSS leg_enable VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* disable
* 0.5 um long: at 0.15 um it leaked 18 to 31 nA into VG at ff, 125 C, and with the tail following
* the load that leak turns into a negative conductance at VG; 2 um still charges the pass gate
* and Cc to VIN within a few microseconds of EN falling
xp_vg_off VG eni VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed sink on VG, about 15 nA, one 0.42/8
* with the tail following the load, the mirror's and the pair's output conductances are nearly
* cancelled by the tail's own dependence on VG; with no sink 4 of 30 mismatch samples turned the eco
* loop's gain at DC negative at 100 to 500 uA, with 3.5 nA 3 of 30 still did at ss, -40 C, and with
* 7 nA 2 of 100 did at ss, -40 C, 500 uA once the core was redrawn (loop bench, extracted core);
* more sink costs gain at DC at light load: 28 nA left PSRR at DC at 45.9 dB in eco at ff, 125 C
xn_vg_sink VG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fast boost
* two comparators on FB and VREF, each with its sides ratioed 2:1 so that it trips about
* nVt ln 2 (21 to 38 mV over the corners) away from balance and sits firmly off at rest; FB
* follows VOUT above about 50 kHz through the feed-forward capacitor, so a fast error of about
* 30 mV on VOUT trips one side and a fixed current slews VG until FB is back inside the dead band
* four bias units for the pull-down's comparator and two for the pull-up's: the drawn output nodes
* carry about 30 fF of wiring, and a boost goes on slewing VG for as long as its comparator takes to
* release; at one unit and half a unit full mode cycled between the two boosts after a load drop with
* 2.2 to 3.3 nF beside VOUT, and at two and one it still cycled in 2 of 40 samples at ff, 125 C
* (drop bench, extracted core); four and two settle with 90 fF more on each output node
xn_kick_down_tail kick_down_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4/2 lvt, the wide side as two: at 2/1 the trip point's spread over 60 mismatch samples reached the
* balance point at 3 sigma at ss, -40 C (sigma 5.9 mV against a 15.4 mV mean); at 4/2 sigma is
* 3.3 mV against 20.8 mV; the gates load FB with about 0.2 pF beside the 11 pF feed-forward capacitor
xn_kick_down_fb1 kick_down_mirror FB kick_down_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kick_down_fb2 kick_down_mirror FB kick_down_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kick_down_ref kick_down_b VREF kick_down_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_kick_down_diode kick_down_mirror kick_down_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_kick_down_out kick_down_b kick_down_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the inverter puts the switch's gate at VSS at rest: at the comparator's low level of 0.27 V
* a 0.15 um switch leaked 44 nA into VG at ff, 125 C; strong pmos and weak nmos, so it trips about
* 0.6 V below VIN and the output node need not fall to mid-rail
xp_kick_down_inv kick_down kick_down_b VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_kick_down_inv kick_down kick_down_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_kick_up_tail kick_up_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_kick_up_fb kick_up_mirror FB kick_up_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kick_up_ref1 kick_up_b VREF kick_up_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kick_up_ref2 kick_up_b VREF kick_up_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_kick_up_diode kick_up_mirror kick_up_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_kick_up_out kick_up_b kick_up_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_kick_up_inv kick_up kick_up_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_kick_up_inv kick_up kick_up_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sixteen bias units, 8.9 uA at tt (6.6 to 12.6 uA over the corners): the eco step of 10 uA to
* 0.5 mA moves VG by 0.23 V on 23.6 pF
xn_kick_down VG kick_down kick_sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_kick_sink kick_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.28 pd=72.64 ps=72.64
* fifty times a 1/1 diode on one 1/1 unit: 2.3 uA at tt, 1.1 uA at ss, -40 C and 4.5 uA at ff,
* 125 C, since the wide copy sits at a higher threshold in weak inversion than the narrow diode;
* 0.5 um long, since at 0.15 um it leaked 18 nA into VG at ff, 125 C
xp_kick_up VG kick_up kick_source VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_kick_source kick_source kick_bias VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
xp_kick_bias kick_bias kick_bias VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_kick_bias kick_bias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
