# Rail with the reference absent

## Failure

With EN high and VREF at VSS, both pair inputs are off, the mirror's diode side carries
nothing, and the slew boost took that for a start-up and pulled VG down. VOUT rose until
FB drew enough current to stop it, at 0.46 to 0.92 V over the corners and crossings
(noref bench on the schematic).

## Fix

An nfet_01v8_lvt with its gate at VREF sits in series with the pull-down, so the boost
acts only while a reference is present. VOUT now stays under 30 mV in that state at
every corner and crossing (noref bench; rows vout_no_reference_eco and
vout_no_reference_full). The weaker pull-down lengthens eco start-up at ss_cold from 21
to 41.5 us on the schematic (crossings record) and 43.2 us with the core extracted
(sign-off run), within the 100 us limit.

## With the fast boost

The fast boost that replaced the slew boost needs no gate on VREF. With VREF and FB both
at VSS each comparator's inputs carry only leakage, and its 2:1 ratio sets the side that
leaks more: the pull-down's comparator leaks more on its FB side, so its output sits at
VIN and the pull-down stays off, and the pull-up's leaks more on its VREF side, so its
output sits low and the pull-up stays off. VOUT then stays where the VG sink and the
pair's leakage leave it (rows vout_no_reference_eco and vout_no_reference_full).
