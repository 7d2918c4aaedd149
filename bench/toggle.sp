weyreg mode toggle bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 iload=300u ilow=50u ihigh=5m tedge=1u tfirst=200u

* EN rises at 5 us in full mode; MODE falls at tfirst and 1 ms later (full to eco), and rises
* 105 us after each fall
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 pwl(0 0 5u 0 5.001u {vdd})
vmode mode_in 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+1n} 0 {tfirst+105u} 0 {tfirst+105u+1n} {vdd}
+ {tfirst+1005u} {vdd} {tfirst+1005u+1n} 0 {tfirst+1085u} 0 {tfirst+1085u+1n} {vdd})
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* ilow is resistive, so VOUT stays above VSS before EN; the sink brings the load to iload
* from 12 us, visits ilow in eco and ihigh in full, and is back at iload before each toggle;
* the record ends 20 us after the last toggle
rload vout 0 {1.2/ilow}
iload load 0 pwl(0 0 12u 0 {12u+tedge} {iload-ilow}
+ {tfirst+35u} {iload-ilow} {tfirst+35u+tedge} 0 {tfirst+65u} 0 {tfirst+65u+tedge} {iload-ilow}
+ {tfirst+175u} {iload-ilow} {tfirst+175u+tedge} {ihigh-ilow} {tfirst+875u} {ihigh-ilow}
+ {tfirst+875u+tedge} {iload-ilow} {tfirst+1035u} {iload-ilow} {tfirst+1035u+tedge} 0
+ {tfirst+1065u} 0 {tfirst+1065u+tedge} {iload-ilow})
vload vout load 0

vtfirst tfirst_level 0 {tfirst}

.control
set num_threads=1
op
let stop = v(tfirst_level) + 1.105m
set stop = $&stop
tran 10n $stop
write toggle.raw v(mode) v(vout) i(vload)
.endc
.end
