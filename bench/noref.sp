weyreg reference-absent bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=0 iload=10u

* EN rises at 5 us while VREF is held at VSS through the reference's own source resistance
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 pulse(0 {vdd} 5u 1n 1n 1 2)
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref_unused weyreg_drive
rref_absent vref 0 10k
xdut vin 0 vout vref en mode weyreg
rload vout 0 {1.2/iload}

.control
set num_threads=1
tran 50n 200u
write noref.raw v(en) v(vout)
.endc
.end
