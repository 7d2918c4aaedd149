.include weyreg_bias.spice
.include weyreg_ea.spice
.include weyreg_comp.spice
.include weyreg_core.spice
.include weyreg_pass.spice
.include weyreg_div.spice
.include weyreg_cout.spice

.subckt weyreg VIN VSS VOUT VREF EN MODE
xcore VIN VSS EN MODE VREF fb VOUT vg weyreg_core
xpass VIN VSS vg VOUT weyreg_pass
xdiv VOUT fb VSS weyreg_div
xcout VOUT VSS weyreg_cout
.ends
