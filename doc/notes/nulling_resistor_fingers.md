# Nulling resistor drawn in fingers

## Failure

The nulling resistor was one pfet_01v8_lvt of 45/0.35 on the schematic. Drawn as 1 um
fingers beside the 1 um tracking diode, as the matching asks, it extracted at about half
the schematic's resistance at 0.1 uA of diode current (24 against 62 kOhm at -40 C, 19
against 44 kOhm at 27 C, tt; within 4% at 10 uA), because narrow and wide lvt devices
reach a given current at different gate voltages (ngspice operating points of the tracking
diode and Rz at 10 mV, one 45 um device against 45 fingers of 1 um, tt, each temperature). The light-load margin on the
schematic would not have carried over to the layout.

## Fix

Rz is now written as 28 fingers of the diode's own 1/0.35 (m=28 on the kit device), so
the schematic simulates what is drawn, and the count was set again from the loop bench:
at least 57.3 degrees in full mode with nothing beside VOUT and 48.2 degrees with 0.3 nF,
over the sign-off corners and the crossings (`make crossings`, schematic). A floor sink from the bias
on the tracking diode (104 nA at tt, 52 to 57 nA at ss_cold and up to 200 nA at ff_hot,
operating points of `make sizing` on the schematic) keeps Rz from growing too large at light load at
-40 C, where the lvt diode runs at a lower inversion level than the pass device.
