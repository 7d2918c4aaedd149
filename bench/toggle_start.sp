weyreg mode toggle during start-up bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 iload=300u ilow=50u tedge=1u tfirst=25u

* EN rises at 5 us in full mode and MODE falls at tfirst, while the start-up may still be under way
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 pwl(0 0 5u 0 5.001u {vdd})
vmode mode_in 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+1n} 0)
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* ilow is resistive, so VOUT stays above VSS before EN; the sink brings the load to iload from 12 us
rload vout 0 {1.2/ilow}
iload load 0 pwl(0 0 12u 0 {12u+tedge} {iload-ilow})
vload vout load 0

* the record runs 45 us past the start-up limit, so a late start-up still shows its settled level
.control
set num_threads=1
op
tran 20n 150u
write toggle_start.raw v(en) v(mode) v(vout)
.endc
.end
