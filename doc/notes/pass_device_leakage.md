# Pass device leakage at ff, 125 C

## Failure

The plan's pass device, pfet_01v8_lvt at 0.35 um and about 1000 um wide, leaks about
300 uA at ff, 125 C with VGS at 0 and 0.78 V across it (ngspice operating point of one
5 um finger, scaled). That is thirty times the 10 uA least load. With VG pulled to VIN the
amplifier cannot turn the device off, so VOUT rises until the divider and the load carry
the leakage. Longer lvt devices still leak: 46 uA at 0.5 um and 5.7 uA at 1 um for the
same width, and a 1 um device needs three times the width for dropout.

## Fix

The pass device is pfet_01v8 at 0.25 um, 160 fingers of 5 um (800 um), the shortest
device that leaks under a tenth of the least load at ff, 125 C. It leaks 3.28 nA there,
with VGS at 0 and 0.78 V across it, and 794 um carry 5 mA at ss, -40 C, 1.62 V with
200 mV across and VG at 0.355 V, above the amplifier's floor; the fingers go in pairs,
hence 800 um. pfet_01v8 at 0.15 um leaks 4.36 uA at the width it would need, and was not
used (pass row of the sizes that `make sizing` prints, from the gm/ID sweeps of the kit's
devices). The dropout row is met with 190 mV at ss_cold, -40 C in the sign-off run of
2026-12-25, with the core extracted.
