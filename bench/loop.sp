weyreg loop bench
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 mode=1 imin=50u imax=5m cload=0

vsupply supply 0 {vdd}
rsupply supply vin 1
ven en_in 0 {vdd}
vmode mode_in 0 {mode*vdd}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive

* the top level's blocks, opened between VOUT and the divider top,
* where VOUT drives 600 kOhm and the injection sees a true loop ratio
xcore vin 0 en mode vref fb vout vg weyreg_core
xpass vin 0 vg vout weyreg_pass
xdiv top fb 0 weyreg_div
xcout vout 0 weyreg_cout
vinject top vout dc 0 ac 1
iload vout 0 {imin}
* rail capacitance that logic beside the IP brings of its own
cload vout 0 {cload}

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
  op
  let rz_vsg = v(vout) - v(xcore.xcomp.rz_gate)
  echo rz_vsg_$step = $&rz_vsg
  ac dec 20 1 100meg
  write loop.raw v(top) v(vout)
end
.endc
.end
