weyreg rating bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 ilow=500u ihigh=5m cload=0

* VIN ramps from 0 in 10 us with EN and MODE following it (power-up in full mode); EN falls at 100 us
* and rises at 150 us, MODE falls 20 us later and rises at 250 us, and EN falls again at 300 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
ven en_in 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0 150u 0 150.001u {vdd} 300u {vdd} 300.001u 0)
vmode mode_in 0 pwl(0 0 10u {vdd} 170u {vdd} 170.001u 0 250u 0 250.001u {vdd})
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
rload vout 0 {1.2/ilow}
cload vout 0 {cload}

vrhigh rhigh_level 0 {1.2/ihigh}

* every node is written, since any transistor may be the one overstressed
.control
set num_threads=1
set appendwrite
op
set heavy = $&v(rhigh_level)
tran 50n 350u uic
write rating.raw
alter rload = $heavy
tran 50n 350u uic
write rating.raw
.endc
.end
