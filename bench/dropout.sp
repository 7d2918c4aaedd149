weyreg dropout bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 iload=5m

* the sweep starts above 1.8 V so that the pin passes 1.8 V after the source resistance
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in vin 0
* MODE follows the swept input, so its buffer sees a full level at every step
emode mode_in 0 vin 0 {mode}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
iload vout 0 {iload}

.control
set num_threads=1
dc vsupply 1.9 1.0 -0.002
write dropout.raw v(vin) v(vout)
.endc
.end
