.subckt weyreg_comp VIN VSS MODE VREF VOUT VG NBIAS

* mode inverters
xinv_mb_p modeb MODE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mb_n modeb MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_p modei modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_mi_n modei modeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nulling resistor, triode lvt pmos from VOUT to x in its own n-well with body at VOUT
* 28 fingers of the tracking diode's own width, so narrow-width effects match; 28 balances the
* margin at light load between -40 C and 125 C, and the drawn fingers are what is simulated
xp_rz x rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28

* miller capacitor, always in circuit, 11.9 pF for a 1.9 to 4.6 MHz crossover in full mode
* seven plates of 29 um, as drawn: the kit's mim cell stops at 30 um
* crossover over 50 uA to 5 mA from the loop bench at tt, ss_cold and ff_hot, core extracted
xc_fixed1 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed2 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed3 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed4 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed5 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed6 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_fixed7 VG x sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* miller capacitor added in eco mode, always on VG
* its own Rz of the same size keeps Rz Cc equal in both branches, so eco sees half the resistance
* full mode turns this Rz off with its gate at VIN, so the part carries almost no signal
xc_switched1 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched2 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched3 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched4 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched5 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched6 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_switched7 VG x_switched sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xp_rz_switched x_switched rz_switched VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28

* hold x_switched at VOUT in full mode, where it sits in eco, so switching to eco shares no charge
* a start-up in full mode moves VG by a volt and drags the floating plate with it; lvt 0.42/8 puts
* megaohms in series with the part, which leaves the full-mode loop alone and settles the plate
* within 100 us of EN at every corner
xp_plate x_switched modeb VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rz gate switch: to the tracking diode in eco, to VIN in full
* VIN and not VOUT, because the lvt device at VSG 0 leaks enough at 125 C to put the part back in the loop
xp_rz_on rz_switched modei rz_gate VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_rz_on rz_switched modeb rz_gate VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_rz_off rz_switched modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica of the pass device at 1/1000 of its width and the same length
* as one 0.8 um finger it carries 1.3 to 3.5 times its share beside the pass device's 5 um fingers
* (narrow-width effect, make sizing); every phase-margin row is met with it
xp_replica rep_drain VG VIN VIN sky130_fd_pr__pfet_01v8 w=0.8 l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18
* cascode gate at VREF holds the replica drain a VSG above VREF, 47 to 547 mV below VOUT and up to
* 103 mV above it at ss, -40 C; 4 um leaves the replica 71 mV above saturation there at 5 mA
xp_rep_cascode rep_fold VREF rep_drain VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold the replica current into a sink under the tracking diode, 1:1 and long for matching
xn_fold rep_fold rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink rz_gate rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a fifth of a bias unit caps Rz at light load, where the lvt diode runs at a lower inversion
* level than the pass device at -40 C; it sinks 52 to 57 nA at ss, -40 C, 103 to 110 nA at tt
* and up to 200 nA at ff, 125 C (full, 50 uA)
xn_floor rz_gate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* tracking diode, matched to the nulling resistor and fed from VOUT
* Rz's device and length, so Rz copies the diode's inversion level
xp_track rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
