weyreg powerup bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=0 imin=10u imax=500u tramp=1m

* VIN ramps from 0 with EN tied to it through the kit buffer
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 1
emode mode_in 0 vin 0 {mode}
xdrive vin 0 vin mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
rload vout 0 {1.2/imin}

vrmax rmax_level 0 {1.2/imax}
vtramp tramp_level 0 {tramp}

.control
set num_threads=1
set appendwrite
op
set heavy = $&v(rmax_level)
let stop = v(tramp_level) + 150u
set stop = $&stop
tran 50n $stop uic
write powerup.raw v(vin) v(vout)
alter rload = $heavy
tran 50n $stop uic
write powerup.raw v(vin) v(vout)
.endc
.end
