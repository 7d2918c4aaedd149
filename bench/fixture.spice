.subckt weyreg_drive VIN VSS EN_IN MODE_IN EN MODE VREF

* reference behind its source impedance
vref_source vref_raw VSS {vref}
rref_source vref_raw VREF 10k
cref_route VREF VSS 0.5p

* EN and MODE through kit buffers on VIN, so the pins see real edges
xen_buffer EN_IN VSS VSS VIN VIN EN sky130_fd_sc_hd__buf_2
xmode_buffer MODE_IN VSS VSS VIN VIN MODE sky130_fd_sc_hd__buf_2

.ends
