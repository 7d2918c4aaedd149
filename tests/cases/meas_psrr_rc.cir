* supply rejection of a divider with a capacitor, one plot for each lower resistor
vsupply vin 0 dc 1.8 ac 1
r1 vin vout 9k
r2 vout 0 1k
c1 vout 0 1n

.control
set num_threads=1
set appendwrite
ac dec 20 1 100meg
write psrr.raw v(vin) v(vout)
alter r2 3k
ac dec 20 1 100meg
write psrr.raw v(vin) v(vout)
.endc
.end
