# Pass device leakage at ff, 125 C

## Failure

The plan's pass device, pfet_01v8_lvt at 0.35 um and about 1000 um wide, leaks about
300 uA at ff, 125 C with VGS at 0 and 0.78 V across it (ngspice operating point of one
5 um finger, scaled). That is thirty times the 10 uA least load. With VG pulled to VIN the
amplifier cannot turn the device off, so VOUT rises until the divider and the load carry
the leakage. Longer lvt devices still leak: 46 uA at 0.5 um and 5.7 uA at 1 um for the
same width, and a 1 um device needs three times the width for dropout.

## Fix

The pass device is pfet_01v8 at 0.25 um, 160 fingers of 5 um (800 um). It leaks about
3 nA at ff, 125 C, and at ss, -40 C, 1.62 V it carries 5 mA at 200 mV across it with
VG at 0.36 V, above the amplifier's floor (pass-device table of sizing/size.py, from the
ngspice sweeps). pfet_01v8 at 0.15 um leaks 14 uA for the same width (ngspice operating
point) and was not used. The dropout row is met with 178 mV at ss_cold, -40 C in the
sign-off run, on the schematic.
