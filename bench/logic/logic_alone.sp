logic_load alone on an ideal 1.2 V rail

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/logic_load.spice

.param vdd=1.2 period=20n edge=100p trelease=95n

* supply and sense
vdd vdd 0 {vdd}
vsense vdd vpwr 0

* stimulus
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vreset reset_b 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})

xlogic vpwr 0 clk reset_b out0 out1 out2 out3 out4 out5 out6 out7 logic_load

.save v(clk) v(reset_b) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vsense)

.control
set num_threads=1
option klu
* gear, not trap: the kit's cell netlists give their internal nodes almost no
* capacitance, trap rings on them, and a flop then took a D that changed 2 ns late
option method=gear
tran 1n 3.1u
write
rusage totiter traniter tranpoints time
quit
.endc

.end
