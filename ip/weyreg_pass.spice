.subckt weyreg_pass VIN VSS VG VOUT

* pass device, 160 fingers of 5 um
* pfet_01v8 at 0.25 um: 794 um carry 5 mA at ss, -40 C, 1.62 V with 200 mV across and VG at 0.355 V,
* rounded up to fingers in pairs, and leak 3 nA at ff, 125 C, where pfet_01v8_lvt leaks about 70 uA
xp_pass drain gate source VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=160

* estimated wire loads
* VIN and VOUT straps of metal 4 over the array, VG route along its edge
r_vin_strap VIN source 0.15
r_vout_strap drain VOUT 0.15
r_vg_route VG gate 40
c_vg_route gate VSS 60f
c_vout_strap VOUT VSS 150f

.ends
