* behavioural model with VIN and VOUT held, so VG sits where the amplifier rests and AC on VREF moves it
* card tail: no tracking slope, so VG = track * VIN + vg_zero; card slope: tracking that moves with the tail
.model tail weyreg
+ tail_eco=0.12u tail_full=0.6u copy_eco=0.0105 copy_full=0.0035
+ pair_slope=1.35 pair_ispec=9u
+ go_eco=0.1u go_full=0.09u go_power_eco=0.3 go_power_full=0.55
+ track_eco=1 track_full=1 track_slope_eco=0 track_slope_full=0
+ vg_eco=-0.85 vg_full=-1.05 offset_eco=0 offset_full=0
+ iq_eco=1.8u iq_full=2.3u iq_copy_eco=0.017 iq_copy_full=0.0096
+ iboost=0 beta=0.14 vth=0.96 slope=2.1 lambda=0.001 knee=1 dibl=0.03
+ r_upper=300k r_lower=300k g_out=0
.model slope weyreg
+ tail_eco=0.12u tail_full=0.6u copy_eco=0.0105 copy_full=0.0035
+ pair_slope=1.35 pair_ispec=9u
+ go_eco=0.1u go_full=0.09u go_power_eco=0.3 go_power_full=0.55
+ track_eco=1 track_full=1 track_slope_eco=0.02 track_slope_full=-0.015
+ vg_eco=-0.85 vg_full=-1.05 offset_eco=0 offset_full=0
+ iq_eco=1.8u iq_full=2.3u iq_copy_eco=0.017 iq_copy_full=0.0096
+ iboost=0 beta=0.14 vth=0.96 slope=2.1 lambda=0.001 knee=1 dibl=0.03
+ r_upper=300k r_lower=300k g_out=0

ven en 0 1.8
vlow low 0 0
vref vref 0 0.6 ac 1
vin_eco in_eco 0 1.8
vin_full in_full 0 1.8
vin_slope_eco in_slope_eco 0 1.8
vin_slope_full in_slope_full 0 1.8
vout_eco out_eco 0 1.2
vout_full out_full 0 1.2
vout_slope_eco out_slope_eco 0 1.2
vout_slope_full out_slope_full 0 1.2
nreg_eco in_eco 0 out_eco vref en low tail
nreg_full in_full 0 out_full vref en en tail
nreg_slope_eco in_slope_eco 0 out_slope_eco vref en low slope
nreg_slope_full in_slope_full 0 out_slope_full vref en en slope

.control
set num_threads=1
set appendwrite
pre_osdi weyreg.osdi
op
write tail.raw i(vin_eco) i(vin_full) i(vout_eco) i(vout_full) i(vout_slope_eco) i(vout_slope_full)
ac lin 1 1m 1m
write tail.raw i(vout_eco) i(vout_full)
.endc
.end
