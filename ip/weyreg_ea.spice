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

* input pair, two halves a side for the common-centroid quad
* lvt and 80/2 a side: 63 mV of tail at ss, -40 C, 1.62 V in full mode, and 2 um for the
* output resistance that PSRR at DC needs; a 100 mV tail would take over 500 um a side
xn_in1a mirror FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in1b mirror FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2a VG VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in2b VG VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load on VIN, so VG follows input ripple
* short, so VG tracks VIN closely: 0.5 um gives 56 dB of PSRR at DC at ss_cold, 1 um gave 51 dB
xp_diode mirror mirror VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_out VG mirror VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail: 4 units of the bias give 2 uA, the mode leg 76 units more
xn_tail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wide switch drops under 5 mV at 38 uA
xn_leg_switch tail modei leg VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_leg leg NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=304 l=1 nf=16 ad=44.08 as=44.08 pd=346.4 ps=346.4

* disable
* 2 um charges the pass gate and Cc to VIN well within a microsecond of EN falling
xp_vg_off VG eni VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew boost
* the sense pmos copies 1/8 of the diode current against a 1/16 unit sink,
* so the pull-down on VG turns on only once the diode side carries under a quarter of its share
xp_sense boost_sense mirror VIN VIN sky130_fd_pr__pfet_01v8 w=0.63 l=0.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
xn_sense_sink boost_sense NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* long inverter keeps the crossing current small while boost_sense moves slowly
xp_boost_inv boost_gate boost_sense VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_boost_inv boost_gate boost_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull-down: 2/0.5 slammed VG and overshot VOUT to 1.4 V at eco start-up
xn_boost VG boost_gate boost_en VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the pull-down's enable is wide, so it adds no drop in series
xn_boost_en boost_en eni VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
