weyreg job bench
.include ../ip/weyreg.spice
.include fixture.spice
.include ../build/logic/logic_load.spice

.param vdd=1.8 vref=0.6 mode=1 iload=4m
.param period=20n edge=100p release=95n
* the rail capacitance that the datasheet asks for beside a clocked load, I/(f x 30 mV)
.param crail={iload/(50e6*0.03)}
* each clock edge takes one cycle's charge as a 2 ns triangle that starts 0.2 ns after the edge
.param peak={iload*period/1e-9}

* VIN carries the shared digital's ripple: 20 mV at 25 MHz with 1 ns edges on a 30 mV, 100 kHz tone
* phased so that its crest falls at 0.2 us and its trough at 5.2 us, both inside the judged record
vsupply supply 0 dc {vdd} sin({vdd} 30m 100k 0 0 82.8)
vripple supply switching pulse(0 20m 0 1n 1n 19n 40n)
rsupply switching vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg

* logic on the rail, clocked at 50 MHz through its own clock buffers
vlogic vout rail 0
xlogic rail 0 clk reset_b out0 out1 out2 out3 out4 out5 out6 out7 logic_load

* the rest of the load as the charge that logic draws at each clock edge, beside its rail capacitance;
* the shape is a voltage that a 1 S transconductance turns into the sink: a step that holds iload
* until the first triangle, so the operating point carries the mean, in series with the triangles
* (a repeating pwl gave a 1.2 A spike at one repeat in ngspice)
vcharge vout charge 0
vmean shape triangles pwl(0 {iload} 0.2n {iload} 0.21n 0)
vtriangles triangles 0 pulse(0 {peak} 0.2n 1n 1n 1p {period})
gload charge 0 shape 0 1
cload vout 0 {crail}

* clock and reset at the rail's level, with real edges
vclk clk 0 pulse(0 1.2 0 {edge} {edge} {period/2-edge} {period})
vreset reset_b 0 pwl(0 0 {release} 0 {release+edge} 1.2)

.control
set num_threads=1
* gear: with trapezoidal integration the kit cells' nearly bare internal nodes ring and flops take false data
option method=gear
option klu
tran 0.5n 5.3u
write job.raw v(vout) v(vin) v(clk) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vlogic) i(vcharge)
rusage time traniter tranpoints
.endc
.end
