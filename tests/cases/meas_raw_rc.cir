* divider with a capacitor, written as binary and ascii raw files
vin in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
r2 out 0 1k
c1 out 0 1n

.control
set num_threads=1
set appendwrite
ac dec 10 1k 10meg
write meas_binary.raw v(in) v(out)
tran 10n 6u
write meas_binary.raw v(out) i(vin)
dc vin 0 2 0.5
write meas_binary.raw v(out) i(vin)

set filetype=ascii
setplot ac1
write meas_ascii.raw v(in) v(out)
setplot tran1
write meas_ascii.raw v(out) i(vin)
setplot dc1
write meas_ascii.raw v(out) i(vin)
.endc
.end
