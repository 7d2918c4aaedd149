.subckt weyreg_ea VIN VSS EN MODE VREF FB VG NBIAS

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
xn_in1a mirror FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in1b mirror FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2a VG VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2b VG VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load on VIN, so VG follows input ripple
* 24/1 puts the diode side near the middle of VG's range over load, which balances the pair's two
* output conductances; PSRR at DC at sf, -40 C went from 47 dB (5/0.5) to 52 dB
xp_diode mirror mirror VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp_out VG mirror VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail: 4 units of the bias give 2 uA, the mode leg 76 units more, each a 4/1 finger as drawn
xn_tail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the switch sits under the leg and turns on over about a microsecond: a fast tail step
* couples through the pair's gates onto FB and VREF unequally and kicks VG
xn_leg tail NBIAS leg VSS sky130_fd_pr__nfet_01v8 w=304 l=1 nf=76 ad=44.08 as=44.08 pd=346.4 ps=346.4
* wide switch drops under 5 mV at 38 uA
xn_leg_switch leg leg_enable VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slow leg enable: long inverter into a gate capacitor
xp_ramp leg_enable modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ramp leg_enable modeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ramp_cap VSS leg_enable VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* disable
* 2 um charges the pass gate and Cc to VIN well within a microsecond of EN falling
xp_vg_off VG eni VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew boost
* the sense pmos copies 1/8 of the diode current against a 1/16 unit sink,
* so the pull-down on VG turns on only once the diode side carries under a quarter of its share
xp_sense boost_sense mirror VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_sense_sink boost_sense NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* long inverter keeps the crossing current small while boost_sense moves slowly
xp_boost_inv boost_gate boost_sense VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_boost_inv boost_gate boost_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull-down: 2/0.5 slammed VG and overshot VOUT to 1.4 V at eco start-up
xn_boost VG boost_gate boost_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate at VREF: with no reference both inputs are off, the diode side looks starved and the
* pull-down alone would drag VOUT up to 0.5 to 0.9 V
xn_boost_ref boost_ref VREF boost_en VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull-down's enable is wide, so it adds no drop in series
xn_boost_en boost_en eni VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
