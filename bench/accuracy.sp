weyreg accuracy bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 imin=50u imax=5m vinmin=1.62 vinmax=1.98

vsupply supply 0 {vdd}
rsupply supply vin 1
* EN and MODE drivers sit on the swept supply
ven en_in vin 0
emode mode_in 0 vin 0 {mode}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
iload vout 0 {imin}

vimin imin_level 0 {imin}
vimax imax_level 0 {imax}
vlow low_level 0 {vinmin}
vhigh high_level 0 {vinmax}

.control
set num_threads=1
set appendwrite
op
set low = $&v(low_level)
set high = $&v(high_level)
set heavy = $&v(imax_level)
let middle = sqrt(v(imin_level) * v(imax_level))
set middle = $&middle
* least, middle and greatest load, each over the input range
dc vsupply $low $high 0.02
write accuracy.raw v(vout)
alter iload dc = $middle
dc vsupply $low $high 0.02
write accuracy.raw v(vout)
alter iload dc = $heavy
dc vsupply $low $high 0.02
write accuracy.raw v(vout)
.endc
.end
