weyreg load drop bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 ilow=300u ihigh=5m tedge=1u cload=3.3n

vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* load falls from ihigh to ilow at 20 us and stays there; the rail is judged over the last 100 us
iload load 0 pwl(0 {ihigh} 20u {ihigh} {20u+tedge} {ilow})
vload vout load 0
* decoupling that logic beside the IP keeps when its clock stops
cload vout 0 {cload}

.control
set num_threads=1
tran 20n 300u
write drop.raw v(vout) i(vload)
.endc
.end
