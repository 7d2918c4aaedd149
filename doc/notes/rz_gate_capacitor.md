# Capacitor on the nulling resistor's gate

## Failure

A review of the changed plan found that a full-to-eco toggle shares the eco resistor's
gate, parked at VIN, with rz_gate, which lifts rz_gate above VOUT for up to a
microsecond. A 29 um MIM plate from rz_gate to VOUT was added to absorb that charge.
With it, an eco start-up from EN at ss, -40 C overshot to 1.62 V, VIN itself, and took
56 us to settle (startup bench, crossings configuration, schematic). While EN is low
VOUT is at VSS and the plate held rz_gate above it, so both nulling resistors stayed off
as VOUT rose, the Miller capacitors floated, and the slew boost pulled VG down on the
pass device's gate alone, about 2 V/us.

## Fix

The plate was taken out. Without it eco start-up at ss_cold settles in 41.5 us with no
overshoot, and the toggle bench shows the same excursions as with it, at most 20.5 mV
at 0.3 mA, 20 uA and 10 uA over the sign-off corners and crossings (schematic), so the
brief cut-off of Rz on the toggle costs no margin that the benches show.
