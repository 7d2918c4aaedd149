* ideal loop broken by series injection between vout and the rc at top
vinj top vout dc 0 ac 1
rtop top fb 10k
cfb fb 0 10p
ebuffer buffered 0 fb 0 1
rpole buffered gate 1
cpole gate 0 1p
gamp vout 0 gate 0 1m
rout vout 0 1meg
cout vout 0 100p

.control
set num_threads=1
set appendwrite
ac dec 50 10 1g
write loop.raw v(top) v(vout)
alter rpole 10k
alter cpole 10p
ac dec 50 10 1g
write loop.raw v(top) v(vout)
.endc
.end
