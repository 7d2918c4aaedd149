weyreg job bench
.include ../ip/weyreg.spice
.include fixture.spice
.include ../build/logic/logic_load.spice

.param vdd=1.8 vref=0.6 mode=1 iload=4m
.param period=20n edge=100p release=95n

* VIN carries the shared digital's ripple: 20 mV at 25 MHz with 1 ns edges on a 30 mV, 100 kHz tone
vsupply supply 0 dc {vdd} sin({vdd} 30m 100k)
vripple supply switching pulse(0 20m 0 1n 1n 19n 40n)
rsupply switching vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* logic on the rail, clocked at 50 MHz through its own clock buffers; the sink beside it carries iload
vlogic vout rail 0
xlogic rail 0 clk reset_b out0 out1 out2 out3 out4 out5 out6 out7 logic_load
iload vout 0 {iload}

* clock and reset at the rail's level, with real edges
vclk clk 0 pulse(0 1.2 0 {edge} {edge} {period/2-edge} {period})
vreset reset_b 0 pwl(0 0 {release} 0 {release+edge} 1.2)

.control
set num_threads=1
* gear: with trapezoidal integration the kit cells' nearly bare internal nodes ring and flops take false data
option method=gear
option klu
tran 0.5n 3.1u
write job.raw v(vout) v(clk) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vlogic)
rusage time traniter tranpoints
.endc
.end
