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

## Tail that follows the load

**Failure.** The amplifier's tail is a fixed part (about 110 nA, and one bias unit more in
full mode) plus a copy of the pass current taken from the replica, load/95 in eco and
load/285 in full (note on the load-following tail). The model held one transconductance,
output conductance and mirror pole for each mode, fitted at 100 uA in eco and at the row's
5 mA in full, so at any other load it kept the amplifier of the fitted one. Its PSRR at
100 kHz then lay 17.7 to 18.7 dB above the transistors' in full at 50 uA, 12.6 to 12.9 dB
above at 0.5 mA and 7.4 to 7.6 dB below in eco at 500 uA (the cards that the earlier model
bench fitted at tt, ss_cold and ff_hot, run in the six-load model deck below against its
closed loop on transistors, extracted core).

**Fix.** The model's tail is the fixed part of the mode plus the mode's share of the pass
current that its own pass law gives (tail_eco, copy_eco, tail_full, copy_full). The input
pair's gm follows the tail from weak to strong inversion,
gm = I / (n Vt (1 + sqrt(1 + 2 I / Ispec))), with one slope factor n and one specific
current Ispec for both modes, and the same tail limits the current that the amplifier can
slew. Each mode's output conductance and mirror pole follow the tail as a power of it, and
VG's tracking of VIN moves with its logarithm. Tracking must follow as well, because PSRR
at DC rests on the few percent by which it differs from 1: held at its 5 mA value, it put
the model's PSRR at DC in full 7.6 dB below the transistors' at 50 uA and 6.4 dB below at
0.5 mA (the bench's decks at tt with tracking held, extracted core). The core's supply
current has a fixed part and a share of the pass current, as the tail has.

The model bench runs the closed loop on transistors at six loads (eco at 10, 100 and
500 uA, full at 50 uA, 0.5 and 5 mA, and the row's load where it differs) and the core and
pass device as blocks at each operating point. The tail is read through the pair's gm,
since a pair steered far enough to show its whole tail also trips the fast boost (note on
the fast boost). In weak inversion gm gives only the tail over the slope factor, so n is
set at 1.17, where nfet_01v8_lvt at 4 um reaches a gm/ID of 33 /V at tt (gm/ID tables of
`make sizing`). Each mode's fixed part and share and the pair's Ispec are fitted together
to gm at all six points, the two main points counted ten times since they carry the rows,
and go, the pole and tracking are fitted per mode against the fitted tail. The fast
boost's pull-down and pull-up are each a current that turns on once FB sits a fitted
voltage below or above VREF, fitted from the amplifier's large-signal sweep at the row's
load. The bench refuses a card
whose tail, supply current or pair law misses a point by more than 20 %, go or the pole by
more than 30 %, or tracking by more than 0.05.

| Fitted at tt | Eco | Full |
|---|---|---|
| fixed part of the tail | 0.123 uA | 0.536 uA |
| share of the pass current | 1/108 | 1/332 |
| go at a 1 uA tail, power | 0.121 uS, 0.28 | 0.101 uS, 0.56 |
| pull-down and pull-up of the fast boost | 7.66 uA beyond 24.9 mV | 3.65 uA beyond 27.7 mV |

Read through gm with n fixed, the shares come out 12 to 14 % under the drawn load/95 and
load/285; they are what makes gm right, which is what the loop sees. The pair takes
Ispec = 8.25 uA at tt (5.62 uA at ss_cold, 11.8 uA at ff_hot), and its law meets gm
within 2.0 % at tt, 1.8 % at ss_cold and 1.6 % at ff_hot. The mirror node's capacitance
is fixed and its conductance scales with the pole, since a capacitance that followed the
tail stopped the model records' eco profile deck at 0.23 ns with timestep too small
(ss_cold card).

**Result.** PSRR at 100 kHz, model / transistors in dB, with the core extracted
(model bench of the sign-off run of the datasheet):

| Corner | Eco 10 uA | Eco 100 uA | Eco 500 uA | Full 50 uA | Full 0.5 mA | Full 5 mA |
|---|---|---|---|---|---|---|
| tt | 1.34 / 1.07 | 3.01 / 3.00 | 10.50 / 10.53 | 4.10 / 4.01 | 9.77 / 9.83 | 22.70 / 23.04 |
| ss_cold | 1.70 / 1.26 | 3.07 / 3.03 | 10.10 / 10.13 | 3.72 / 3.55 | 9.22 / 9.29 | 22.12 / 22.41 |
| ff_hot | 0.97 / 0.80 | 2.65 / 2.66 | 10.03 / 10.08 | 4.48 / 4.47 | 9.66 / 9.72 | 22.26 / 22.63 |

The model lies within 0.44 dB of the transistors at every load and corner (the bench's
psrr_100k_err_worst_db, each load's own in psrr_100k_err_LOAD_db), and at the row's point
within 0.34, 0.29 and 0.37 dB at tt, ss_cold and ff_hot. PSRR at DC lies within 1.8 dB of
the transistors' except in full at 0.5 mA at ss_cold, where the model gives 67.3 dB
against 71.5 dB.

With the planted slip of the feed-forward capacitor on a copy of the tree, the model gives
12.05 dB at 100 kHz against the transistors' 12.32 dB at ss_cold, so row psrr_100k_model
still catches it (a run of the bench before the fast boost). The eco amplifier sweep is
gone, since the tail law gives the eco tail, and the full-mode amplifier and pass device
sweeps run in a deck of their own with one core. The long records (`make records`) have
not been run on this model.
