weyreg step bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 ilow=500u ihigh=5m tedge=1u cload=0

vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* load rises at 20 us and falls at 60 us, each edge tedge long
iload load 0 pwl(0 {ilow} 20u {ilow} {20u+tedge} {ihigh} 60u {ihigh} {60u+tedge} {ilow})
vload vout load 0
* rail capacitance that logic beside the IP brings of its own
cload vout 0 {cload}

.control
set num_threads=1
tran 10n 100u
write step.raw v(vout) i(vload)
.endc
.end
