.include sizing_pass.spice

.subckt top VIN VSS VOUT
xcore VIN VSS vg VOUT core
xpass VIN VSS vg VOUT pass_cell
xc_load VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

.subckt core VIN VSS VG VOUT
* amplifier stand-in
xn_tail tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_load VG VG VIN VIN sky130_fd_pr__pfet_01v8 w=304 l=1 nf=16 ad=44.08 as=44.08 pd=346.4 ps=346.4
r_route VG tail 40
.ends
