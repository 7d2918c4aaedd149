# Model fit

## Pass law at ss_cold

**Failure.** The first pass law set the saturation voltage to 2 Vt (share + 2), where
share is the smooth inversion level of the EKV-style law, and fitted four parameters
(beta, vth, slope, lambda) to the pass device's VSG sweep alone. At tt and ff_hot the fit
held, but at ss_cold the law could not match the sweep and the output conductance at the
operating point together, and the model bench stopped on the fit's own error limit
(`signoff sim signoff/weyreg.toml model --corner ss_cold`). At -40 C and 1.62 V the pass
device carries 5 mA with 0.42 V across it, close to the edge of saturation, and a law
with a fixed knee could not give the sweep's current and the operating point's gds at once.

**Fix.** A fifth parameter, knee, scales the saturation voltage (1.35 at ss_cold at first),
and the fit weights the small-signal gm and gds at the operating point 50 times a point of
the sweep, so the loop sees the pass device's own gain. With the barrier-lowering term of
the last section added, the ss_cold fit takes knee 0.99 and misses the sweep by 0.182 in
log current and the two operating points by 0.12 %; lambda sits on its lower bound of
0.001 /V at tt and ss_cold, where the tanh and that term carry all of the output
conductance (`make records`, fits at each corner).

## Feed-forward capacitance under a wrong divider

**Failure.** With the planted slip that puts the feed-forward capacitor across the lower
half of the divider, the capacitance across the upper half reads -9 fF, the resistors' own
spread capacitance, and the model refused the negative value, so the bench gave no figure
instead of the model's PSRR.

**Fix.** The bench clips that capacitance at zero. Under the slip the model then gives
16.6 dB of PSRR at 100 kHz against the transistors' 16.85 dB at ss_cold (fit before the
barrier-lowering term), and the project row psrr_100k_model catches the slip (`signoff sim signoff/weyreg.toml model --corner
ss_cold` on a copy with the patch applied).

## Output conductance at light load

**Failure.** With the law held to gm and gds at the full-mode point alone, the model's eco
rejection at 10 Hz and 100 uA came out 4.8 to 7.2 dB better than the transistors' (first
record, `python3 model/records.py`). At the eco point the law's gds was 1.7 to 12.9 times smaller than
the pass device's, 4.3 against 49.4 uS at tt: the tanh and lambda terms give a
weakly inverted device almost no output conductance, while the transistors' gds stays
near 3 % of their gm at both loads (0.030 at 100 uA and 0.035 at 5 mA at tt, model bench's
block sweep).

**Fix.** A drain-induced barrier lowering term, dibl times VSD added to VSG inside the
law, gives gds in proportion to gm at any inversion level, and the fit holds the law to
gm and gds at both modes' operating points. The model's eco rejection at 10 Hz now lies
within 0.01 dB of the transistors' at tt, ss_cold and ff_hot (69.42 against 69.41,
67.67 against 67.67 and 64.67 against 64.67 dB, `signoff sim signoff/weyreg.toml model`),
while the full-mode figures at 100 kHz moved by 0.02 dB or less and those at DC came
within 0.19 dB of the transistors' (0.34 dB before).
