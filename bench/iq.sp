weyreg iq bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=0 iload=10u

* the IP's input current passes vsupply alone; the EN and MODE buffers hang before it
vsource supply 0 {vdd}
rsupply supply feed 1
vsupply feed vin 0
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive feed 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
iload load 0 {iload}
vload vout load 0

.control
set num_threads=1
tran 20n 50u
write iq.raw i(vsupply) i(vload)
.endc
.end
