.subckt top VIN VSS VOUT
xcore VIN VSS VOUT core
.ends

.subckt core VIN VSS VOUT
xbias VIN VSS nbias bias
xea VIN VSS nbias tail ea
xcomp VIN VSS VOUT nbias comp
.ends

.subckt bias VIN VSS NBIAS
xn_ref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_weak sense VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_copy sense NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_kick pbias sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt ea VIN VSS NBIAS TAIL
xn_tail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_vg_sink vg NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_kick_sink kick_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.28 pd=72.64 ps=72.64
xn_kick_down_tail kick_down_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_kick_up_tail kick_up_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* a device that no rule covers
xn_spare vg spare VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt comp VIN VSS VOUT NBIAS
xn_floor rz_gate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=7.18 ps=7.18
xn_start_cap VSS late_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_track1 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_track2 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_track3 rz_gate rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_rz x rz_gate VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28
.ends
