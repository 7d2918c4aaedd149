weyreg mode toggle bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 iload=300u ilow=50u tedge=1u

* full mode from the operating point; MODE falls at 80 us (full to eco) and rises at 190 us (eco to full)
vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 pwl(0 {vdd} 80u {vdd} 80.001u 0 190u 0 190.001u {vdd})
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* the load visits ilow once in full mode, while the switched plate is parked, and once in eco
iload load 0 pwl(0 {iload} 20u {iload} {20u+tedge} {ilow} 50u {ilow} {50u+tedge} {iload}
+ 120u {iload} {120u+tedge} {ilow} 150u {ilow} {150u+tedge} {iload})
vload vout load 0

.control
set num_threads=1
tran 10n 230u
write toggle.raw v(mode) v(vout) i(vload)
.endc
.end
