.subckt weyreg_comp VIN VSS EN MODE VREF VOUT VG NBIAS TAIL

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
* megaohms in series with the part, which leaves the full-mode loop alone; the start window below
* carries the plate through a start-up
xp_plate x_switched modeb VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tie it to VOUT for 26 to 42 us from EN, so that a start-up moves the plate's charge with VOUT and
* the plate never follows VG below VSS; a transmission gate, since VOUT reaches 1.2 V
xn_plate_start x_switched late_b VOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_plate_start x_switched late VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start window: late_b sits at VIN while EN is low and falls on a bias-unit copy of about 14 nA
* into a 0.4 pF gate once EN rises, longer than the full-mode start-up; a long inverter, since late_b
* moves slowly
xp_start_reset late_b EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_start late_b NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_start_cap VSS late_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_late_inv late late_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_late_inv late late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rz gate switch: to the tracking diode in eco, to VIN in full
* standard threshold on both sides: an lvt pmos at VSG 0 leaked up to 0.5 uA into rz_gate at
* 125 C and set Rz in place of the replica; the gate passes no DC current, so a weak switch will do
* long, into a 3.2 pF gate capacitor, so that the eco Rz turns on over a few microseconds: a switch to
* eco soon after a load drop, while the eco plate still carries part of VG's move, then hands that
* charge to VOUT slowly; with a 1/0.15 switch a switch 2 us after a 5 mA to 0.3 mA drop moved VOUT by
* 45 to 50 mV (toggle_drop bench, schematic); the nmos is 10 um, since at 20 um the ss, -40 C
* transient stalled, and the pmos 15 um, since the 0.42/20 card is invalid at ss
xp_rz_on rz_switched modei rz_gate VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_rz_on rz_switched modeb rz_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_rz_hold VIN rz_switched VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xp_rz_off rz_switched modeb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica: one finger of the pass device, 1/160 of its current
* the same width and length as the pass fingers, so no narrow-width effect skews the count
xp_replica rep_drain VG VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode gate at VREF holds the replica drain a VSG above VREF, near VOUT; 24 um, since at 8 um the
* 29 uA of 5 mA at ss, -40 C left the replica only 45 mV above its saturation voltage
xp_rep_cascode rep_fold VREF rep_drain VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* fold the replica current: 16/1 diode, 1:1 into the tracking diode, 9:16 into the amplifier tail,
* in 4 um fingers; wide, so the tail copy stays near saturation on the tail's 80 mV at ss, -40 C,
* where 4/1 and 2.5/1 put it in triode and cut it to 56 % of its share at 5 mA
xn_fold rep_fold rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xn_sink rz_gate rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* load/285 into the tail: the crossover then falls with the output pole gm/C, and 3.3 nF beside
* VOUT keeps its margin while PSRR at 100 kHz keeps its limit at 5 mA
xn_follow TAIL rep_fold VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=3 ad=2.61 as=2.61 pd=20.58 ps=20.58
* eco adds twice that again, load/95 in all: eco has twice the Miller capacitance, so it keeps its
* margin with 3.3 nF, and the wider crossover rejects the input's 100 kHz ripple at mid load
xn_follow_eco TAIL rep_fold follow_eco VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=5.22 as=5.22 pd=41.16 ps=41.16
* its switch, on in eco with modeb high: 0.5 mV across it at 3 uA (eco, 0.5 mA, ss, -40 C), where
* the copy itself has 108 mV against its 47 mV saturation voltage
xn_follow_switch follow_eco modeb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.8 of a bias unit, a fifth for each finger of the tracking diode, caps Rz at light load, where
* the lvt diode runs at a lower inversion level than the pass device at -40 C
xn_floor rz_gate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=7.18 ps=7.18

* tracking diode, matched to the nulling resistor and fed from VOUT
* four fingers of Rz's device and length, so Rz copies the diode's inversion level and one
* finger's mismatch does not set it
xp_track1 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_track2 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_track3 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_track4 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
