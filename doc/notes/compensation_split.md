# Which mode gets the switched Miller capacitor

## Failure

With 24 pF always in circuit and 8 pF more switched in for full mode, the loop crossed
over at 1.25 MHz in full mode at 5 mA and PSRR at 100 kHz was 20.3 dB at tt, at the
limit with no margin for ss_cold. The phase margin was over 100 degrees there, so the
bandwidth was given away.

## Fix

11.9 pF is always in circuit and serves full mode; eco switches another 11.9 pF in.
Full mode now crosses over at 2 to 3.6 MHz with 75 to 109 degrees of margin, and eco at
about 86 kHz with about 93 degrees. The parked plate is held at VG in full mode.
