.subckt pass_cell VIN VSS VG VOUT
xp_pass drain gate VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=160
r_gate VG gate 40
r_drain drain VOUT 0.15
.ends
