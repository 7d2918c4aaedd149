# Which mode gets the switched Miller capacitor

## Failure

With 24 pF always in circuit and 8 pF more switched in for full mode, the loop crossed
over at 1.25 MHz in full mode at 5 mA and PSRR at 100 kHz was 20.3 dB at tt (loop and
psrr benches at tt, schematic), at the limit with no margin for ss_cold. The phase margin was over 100 degrees there, so the
bandwidth was given away.

## Fix

11.9 pF is always in circuit and serves full mode; eco switches another 11.9 pF in,
with its own nulling resistor of the same size, so both branches keep the same Rz Cc.
The eco part now stays on VG in both modes, with its resistor turned off in full mode
(see the note on the MODE toggle). Over each mode's loads at tt, ss_cold and ff_hot, full
mode crosses over at 1.9 to 4.6 MHz with at least 61.1 degrees of margin and eco at 78 to
167 kHz with at least 68.4 degrees (loop bench, `signoff sim signoff/weyreg.toml loop` at
each corner, core extracted). PSRR at 100 kHz in full mode at 5 mA is at least 26.4 dB
(row psrr_100k of the sign-off run, core extracted).
