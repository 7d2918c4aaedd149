# Which mode gets the switched Miller capacitor

## Failure

With 24 pF always in circuit and 8 pF more switched in for full mode, the loop crossed
over at 1.25 MHz in full mode at 5 mA and PSRR at 100 kHz was 20.3 dB at tt (loop and
psrr benches at tt, schematic), at the limit with no margin for ss_cold. The phase margin was over 100 degrees there, so the
bandwidth was given away.

## Fix

11.9 pF is always in circuit and serves full mode; eco switches another 11.9 pF in,
with its own nulling resistor of the same size, so both branches keep the same Rz Cc.
In the sign-off run full mode crosses over at 1.5 to 3.5 MHz with at least 57.3 degrees
of margin, eco at 65 to 110 kHz with at least 64.8 degrees, and PSRR at 100 kHz in full
mode at 5 mA is at least 25.9 dB (loop and psrr benches, schematic, tt, ss_cold and
ff_hot). These figures are from before the eco part was left floating in full mode (see the MODE toggle note).
