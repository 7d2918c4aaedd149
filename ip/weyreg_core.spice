.subckt weyreg_core VIN VSS EN MODE VREF FB VOUT VG
xbias VIN VSS EN nbias weyreg_bias
xea VIN VSS EN MODE VREF FB VG nbias tail weyreg_ea
xcomp VIN VSS EN MODE VREF VOUT VG nbias tail weyreg_comp
.ends
