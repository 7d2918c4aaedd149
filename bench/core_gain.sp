weyreg core gain bench
.include ../ip/weyreg_core.spice
.include ../ip/weyreg_ea.spice
.include ../ip/weyreg_bias.spice
.include ../ip/weyreg_comp.spice
.include ../ip/weyreg_pass.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1

* the core alone, with the pass device on VG as its load and VOUT held at its level
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xcore vin 0 en mode vref fb vout vg weyreg_core
xpass vin 0 vg vout weyreg_pass
vout vout 0 1.2

* FB through the divider's source resistance, swept across VREF
vfb fb_drive 0 0.6
rfb fb_drive fb 150k

.control
set num_threads=1
dc vfb 0.57 0.63 0.0005
write core_gain.raw v(fb) v(vg)
.endc
.end
