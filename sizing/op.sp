weyreg operating points for sizing
$kit
.include $netlist
.temp $temp

vin vin 0 $vin
vref vref 0 0.6
vmode mode 0 0
iload vout 0 10u
xdut vin 0 vout vref vin mode weyreg

.control
set num_threads=1
$checks
set filetype=binary
$saves
$runs
.endc
.end
