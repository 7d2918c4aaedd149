weyreg mode toggle after a load drop, switched and held copies
.include ../ip/weyreg.spice
.include fixture.spice

.param vdd=1.8 vref=0.6 iload=300u ihigh=5m tedge=1u tafter=2u

* both copies start in full mode at ihigh and see the same drop to iload at 5 us; MODE of the
* switched copy falls tafter after the drop ends, and the held copy stays in full
vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vmode mode_in 0 pwl(0 {vdd} {5u+tedge+tafter} {vdd} {5u+tedge+tafter+1n} 0)
vhold hold_in 0 {vdd}

* switched copy
rsupply supply vin 1
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
xdut vin 0 vout vref en mode weyreg
iload load 0 pwl(0 {ihigh} 5u {ihigh} {5u+tedge} {iload})
vload vout load 0

* held copy; its own source resistance keeps the switch's supply current off its VIN
rsupply_held supply vin_held 1
xdrive_held vin_held 0 en_in hold_in en_held mode_held vref_held weyreg_drive
xdut_held vin_held 0 vout_held vref_held en_held mode_held weyreg
iload_held load_held 0 pwl(0 {ihigh} 5u {ihigh} {5u+tedge} {iload})
vload_held vout_held load_held 0

* the measurement fails if the copies' difference still moves at the end of the record
.control
set num_threads=1
op
tran 10n 60u
write toggle_drop.raw v(mode) v(mode_held) v(vout) v(vout_held) i(vload) i(vload_held)
.endc
.end
