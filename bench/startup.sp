weyreg startup bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 imin=50u imax=5m cload=0

* EN rises at 5 us through the kit buffer; resistive loads keep VOUT above VSS while the pass device is off
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 pulse(0 {vdd} 5u 1n 1n 1 2)
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
rload vout 0 {1.2/imin}
* rail capacitance that logic beside the IP brings of its own
cload vout 0 {cload}

vrmax rmax_level 0 {1.2/imax}

.control
set num_threads=1
set appendwrite
op
set heavy = $&v(rmax_level)
tran 20n 150u
write startup.raw v(en) v(vout)
alter rload = $heavy
tran 20n 150u
write startup.raw v(en) v(vout)
.endc
.end
