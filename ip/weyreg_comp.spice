.subckt weyreg_comp VIN VSS MODE VREF VOUT VG

* mode inverters
xinv_mb_p modeb MODE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mb_n modeb MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_p modei modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_n modei modeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nulling resistor, triode lvt pmos from VOUT to x in its own n-well with body at VOUT
* 45 times the tracking diode's width puts Rz gm near 1 + Cout/Cc of full mode at tt
xp_rz x rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58

* miller capacitor, always in circuit, 11.9 pF for a 1.5 to 3.5 MHz crossover in full mode
xc_fixed VG x sky130_fd_pr__cap_mim_m3_1 w=77 l=77

* miller capacitor added in eco mode
* its own Rz of the same size keeps Rz Cc equal in both branches, so eco sees half the resistance
xp_rz_switched x_switched rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
xc_switched parked x_switched sky130_fd_pr__cap_mim_m3_1 w=77 l=77
* about 0.5 kOhm at tt, small against the eco branch's Rz of 3.3 kOhm at 0.5 mA and more at lighter loads
xn_cc_switch VG modeb parked VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_cc_switch VG modei parked VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hold the parked plate at VG in full mode so that reconnecting it shares no charge
* 0.42/8 is weak enough to leave the full-mode loop alone
xp_park parked modeb VG VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica of the pass device at 1/1000 of its width and the same length
xp_replica rep_drain VG VIN VIN sky130_fd_pr__pfet_01v8 w=0.8 l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18
* cascode gate at VREF puts the replica drain near VOUT; 4 um keeps the replica out of triode at ss, -40 C, 5 mA
xp_rep_cascode rep_fold VREF rep_drain VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold the replica current into a sink under the tracking diode, 1:1 and long for matching
xn_fold rep_fold rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink rz_gate rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tracking diode, matched to the nulling resistor and fed from VOUT
* Rz's device and length, so Rz copies the diode's inversion level
xp_track rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
