.subckt weyreg_bias VIN VSS EN NBIAS

* enable inverters
xinv_en_p enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_en_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_eni_p eni enb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_eni_n eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, K = 4
* unit nmos 4/1 sits near weak inversion at 0.5 uA, so its vgs tracks the tails
xn_ref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_k1 pbias NBIAS nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_k2 pbias NBIAS nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_k3 pbias NBIAS nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_k4 pbias NBIAS nsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dVGS / (1 + gmbs/gm) of the unit gives 93.8 kOhm for 0.5 uA at tt, in ten 19 um segments as drawn
* the 0p69 card is the generic res_high_po at w 0.69; each segment adds a 0.53 kOhm head, so the ten
* give 94.7 kOhm against 99.4 kOhm for the earlier single 210 um bar, and 522 nA of bias at tt
* against the bar's 496 nA (sizing/op.py)
xr_bias1 nsrc nres1 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias2 nres1 nres2 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias3 nres2 nres3 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias4 nres3 nres4 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias5 nres4 nres5 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias6 nres5 nres6 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias7 nres6 nres7 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias8 nres7 nres8 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias9 nres8 nres9 VSS sky130_fd_pr__res_high_po_0p69 l=19
xr_bias10 nres9 VSS VSS sky130_fd_pr__res_high_po_0p69 l=19
* wide pmos mirror keeps vsg low at 1.62 V and -40 C
xp_ref pbias pbias VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_out NBIAS pbias VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* a long pmos pulls the sense node up while the core is off; a copy of the core current pulls it down
* one 20 um device: three 8 um ones in series left two nodes floating while EN was low, and EN's
* edges kicked them to -6.7 and +2.6 V; 24 um falls in a bin whose model card is invalid
xp_weak sense enb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three units, so the copy outweighs the pull-up at least 1.5-fold at each process at 1.98 V and both
* ends of the temperature range, where it is strongest (1.52-fold at ss, 1.98 V, -40 C; make sizing)
xn_copy sense NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the kick needs only to pull pbias below its running level
xn_kick pbias sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_sense_off sense enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable
xn_off NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_off pbias eni VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
