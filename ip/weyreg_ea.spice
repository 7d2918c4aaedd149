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
* 24 um puts the diode side near the middle of VG's range over load, which balances the pair's two
* output conductances (PSRR at DC at sf, -40 C went from 47 dB at 5/0.5 to 52 dB at 24/1); 2 um long,
* since with the tail following the load a shorter mirror's output conductance let 1 to 3 of 30
* mismatch samples turn the eco loop's gain at DC negative at ss, -40 C
xp_diode mirror mirror VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp_out VG mirror VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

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

* fixed sink on VG, about 7 nA, two 0.42/8 in series
* with the tail following the load, the mirror's and the pair's output conductances are nearly
* cancelled by the tail's own dependence on VG; with no sink 4 of 30 mismatch samples turned the eco
* loop's gain at DC negative at 100 to 500 uA, and with 3.5 nA 3 of 30 still did at ss, -40 C
xn_vg_sink1 VG NBIAS vg_sink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_vg_sink2 vg_sink1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slew boost
* the sense pmos copies 1/8 of the diode current against a sink of about 2.3 nA, six 0.42/8 in
* series, so the pull-down on VG turns on only once the diode side carries under a third of its
* share of the 110 nA eco tail; two in series sat at the share itself at tt, -40 C over mismatch
* and held the boost half on
xp_sense boost_sense mirror VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_sense_sink1 boost_sense NBIAS sense1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_sink2 sense1 NBIAS sense2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_sink3 sense2 NBIAS sense3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_sink4 sense3 NBIAS sense4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_sink5 sense4 NBIAS sense5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_sink6 sense5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold boost_sense low while EN is low, so the boost starts with EN: the 2.3 nA sink alone took
* 15 us to pull the node down; 4 um long, since a fast reset coupled the boost gate to -0.57 V
xn_sense_reset boost_sense enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long inverter keeps the crossing current small while boost_sense moves slowly
xp_boost_inv boost_gate boost_sense VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_boost_inv boost_gate boost_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull-down: 2/0.5 slammed VG and overshot VOUT to 1.4 V at eco start-up
xn_boost VG boost_gate boost_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate at VREF: with no reference both inputs are off, the diode side looks starved and the
* pull-down alone would drag VOUT up to 0.5 to 0.9 V; 8 um, so that it only switches
xn_boost_ref boost_ref VREF boost_limit VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* six bias units cap the pull-down near 3 uA at every corner: the VREF gate alone gave 1.2 uA at
* ss, -40 C (93 us eco start-up) and overshot VOUT by 110 mV at ff, 125 C once widened
xn_boost_limit boost_limit NBIAS boost_en VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* the pull-down's enable is wide, so it adds no drop in series
xn_boost_en boost_en eni VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
