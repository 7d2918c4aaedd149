raw reader check

v1 in 0 pwl(0 0 1u 1 2u 1)
r1 in mid 1k
r2 mid 0 3k

.control
set num_threads=1
tran 0.1u 2u 0 0.1u
write logic_raw_binary.raw v(in) v(mid) i(v1)
set filetype=ascii
write logic_raw_ascii.raw v(in) v(mid) i(v1)
quit
.endc

.end
