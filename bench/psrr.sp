weyreg psrr bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 imin=50u imax=5m

* supply through 1 Ohm, ripple at the IP's VIN pin
vsupply supply 0 {vdd} ac 1
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
iload vout 0 {imin}

* load range for the control loop
vimin imin_level 0 {imin}
vimax imax_level 0 {imax}

.control
set num_threads=1
set appendwrite
op
let loads = v(imin_level) * (v(imax_level) / v(imin_level)) ^ (vector(7) / 6)
foreach step 0 1 2 3 4 5 6
  let current = op1.loads[$step]
  alter iload dc = $&current
  ac dec 20 1 100meg
  write psrr.raw v(vin) v(vout)
end
.endc
.end
