.subckt weyreg_div TOP FB VSS

* upper half, about 300 kOhm in five segments of 0.69 um res_high_po, 2 uA at 1.2 V
xr_up1 TOP up1 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_up2 up1 up2 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_up3 up2 up3 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_up4 up3 up4 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_up5 up4 FB VSS sky130_fd_pr__res_high_po w=0.69 l=125

* lower half, the same segments
xr_dn1 FB dn1 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_dn2 dn1 dn2 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_dn3 dn2 dn3 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_dn4 dn3 dn4 VSS sky130_fd_pr__res_high_po w=0.69 l=125
xr_dn5 dn4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=125

* feed-forward capacitor across the upper half, six 30 um plates, about 11 pF
* far above the FB node's own capacitance, so FB follows VOUT above 50 kHz and a common-mode
* kick through the pair's gates when MODE switches the tail does not unbalance the pair
xc_ff1 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_ff2 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_ff3 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_ff4 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_ff5 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_ff6 TOP FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
