# Fast boost on VG

## Failure

An eco load step from 10 uA to 0.5 mA in 1 us undershot by 200 mV and overshot by 191 mV at
ff_hot (rows undershoot_eco and overshoot_eco of the sign-off run before this change,
extracted core). The pass device needs about 0.23 V more gate drive at 0.5 mA than at
10 uA, and the Miller capacitor holds VG to VOUT, so VOUT has to fall until the amplifier
has moved 0.23 V of VG across the eco Miller capacitance of 23.6 pF. With the tail that
follows the load the amplifier runs on about 0.2 uA at 10 uA, and the slew boost did not
help. Its comparator set a copy of 1/8 of the mirror's diode current against a 2.3 nA
sink, so its sense node moved at nanoamperes: during the step boost_sense stayed at
1.79 V while FB sat 150 mV below VREF, and the boost never turned on (step bench at tt,
eco, with boost_sense saved, schematic). The boost only pulled VG down, so nothing helped
on the falling step. A capacitive coupling from VOUT onto diode-biased gates was tried
first: a weakly biased gate needs several times nVt of swing to multiply its current, so
1.7 pF plates and an 8:1 mirror into the tail gave at most 160 nA and moved the eco step
by 2 mV (171.8 and 162.9 mV against 173.8 and 166.6 mV, tt, schematic).

## Fix

Two comparators on FB and VREF replace the slew boost. Each is a five-transistor OTA with
its input sides ratioed 2:1 (two 4/2 lvt devices against one), so it sits firmly on one
side at balance and trips once FB is about nVt ln 2 from VREF. The down comparator has the
wide side on FB and runs on four bias units; the up comparator has the wide side on VREF
and runs on two (note on the boost after a load drop). Each output goes through an
inverter, which puts the switch's gate at its rail at rest. The down switch (nfet_01v8
2/0.15) connects VG to sixteen bias units, 8.9 uA at tt (6.6 uA at ss_cold, 12.6 uA at
ff_hot). The up switch (pfet_01v8 2/0.5) connects VG to a 50/1 pmos biased from a 1/1
diode on one 1/1 unit, 2.3 uA at tt (1.1 and 4.5 uA), a quarter of its count, since the
wide copy sits at a higher threshold in weak inversion than the narrow diode (operating
point of the pull-up and sink on the bias block, schematic). FB follows VOUT at about 0.92
above 1 MHz through the feed-forward capacitor, so a fast error of about 30 mV on VOUT
trips one side, and the boost slews VG until FB is back inside the dead band. At rest both
switches are off, so the loop's margins and PSRR are those of the loop without them.

The comparator's output, taken straight to the switch, sits at the tail node's level at
rest, 0.27 V at ff, 125 C, and a 0.15 um switch then leaked 44 nA into VG. The pull-up
switch at 0.15 um leaked 18 nA into VG at ff, 125 C with its gate at VIN, so it is 0.5 um
long. One sense pair (8/1 lvt a side) whose thresholds were set by nmos sinks against
pmos copies of its currents drifted with the corner: at ff_hot the down side sat past its
threshold at rest and both switches drew 5.5 uA against each other. The old boost's
removal also removed its stacked sense sinks, where the rating bench had found nodes
floating at EN's edges.

## Mismatch

The dead band must hold over mismatch, or a part holds its sink or source on at rest
against an amplifier tail of a fraction of a microampere. The design review's fresh pass
found the down comparator's trip point 20.8 mV below balance at ss, -40 C with 2/1 inputs,
and its mean less three sigma at 0.3 mV over 60 samples (design review, row 31); that run
gave 15.4 mV mean and 5.9 mV sigma, and its deck was not kept. With 4/2 inputs, 60
fixed-seed samples (seeds 1 to 60, the comparators alone with their mirrors, inverters and
the bias block on the schematic, DC sweep of FB, outside CI) give, at the drawn sizes:

| Comparator | Corner | Mean | Sigma | Mean less 3 sigma | Least |
|---|---|---|---|---|---|
| down | tt, 27 C | 27.6 mV | 3.1 mV | 18.2 mV | 19.7 mV |
| down | ss, -40 C | 20.8 mV | 3.3 mV | 10.9 mV | 12.5 mV |
| down | ff, 125 C | 37.6 mV | 3.1 mV | 28.5 mV | 29.9 mV |
| up | tt, 27 C | 31.3 mV | 3.5 mV | 20.7 mV | 21.4 mV |
| up | ss, -40 C | 28.9 mV | 3.7 mV | 17.7 mV | 18.5 mV |
| up | ff, 125 C | 37.1 mV | 3.5 mV | 26.7 mV | 27.3 mV |

The trip point is taken where the down comparator's output crosses VIN - 0.6 V, its
inverter's threshold, and where the up comparator's output crosses VIN/2. The same samples
with the earlier tails (one unit and half a unit) give 17.8 and 26.1 mV at ss, -40 C, with
6.7 and 14.4 mV at three sigma, so the wider tails move the trip points out by about 3 mV,
as the inputs leave weak inversion. The longer inputs also cut the shift that drain-induced
barrier lowering gives between the diode side and the output side, which sit 0.8 V
apart. A 3:1 ratio would have kept more margin at ss, -40 C, but it trips about 20 mV
later at ff, 125 C, which the eco step cannot spare.

## Drawn

The extracted core undershot the eco step by 139 to 177 mV, where the schematic gave 60 to
81 mV (sign-off run of the first cut, on the tree before the changes below). The
comparator's output node carried 48 fF of wiring, 12 fF of it to its own mirror node,
which moves the other way, and moved on a quarter of a microampere, so the pull-down came
150 ns late. Adding 48 fF to that node alone on the schematic gave 155 mV at tt, against
68 mV without it (step bench, tt, eco, outside CI). The amplifier's small rows now sit
against the routing columns on the right, so each track runs only from its first device to
its column, and the comparators' output tracks and columns lie away from their mirror
tracks: the node fell to 28.8 fF, and 2.1 fF to the mirror. The pull-down's comparator now
runs on a bias unit, and its inverter (pfet 2/0.15, nfet 0.42/2) trips about 0.6 V below
VIN, so the output need not fall to mid-rail. Each step, on the step bench at tt, ss_cold
and ff_hot with the core extracted (outside CI):

| Change | Undershoot, tt / ss_cold / ff_hot |
|---|---|
| drawn as before | 167 / 139 / 177 mV |
| rows against the columns, tracks apart | 141 / 139 / 143 mV |
| with one bias unit and the skewed inverter | 111 / 120 / 101 mV |
| with 4/2 inputs (mismatch above) | 116 / 125 / 105 mV |

## Result

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| undershoot_eco, 10 uA to 0.5 mA in 1 us | 116 mV | 125 mV | 105 mV |
| overshoot_eco, the same step falling | 111 mV | 111 mV | 100 mV |
| undershoot, 0.5 to 5 mA in 1 us | 59.0 mV | 51.7 mV | 70.7 mV |
| startup_eco | 18.4 us | 22.6 us | 41.5 us |
| iq_eco / iq_full | 5.50 / 6.63 uA | | |

These come from the sign-off run of 09481ca, with the core extracted and the comparators
on one bias unit and half a unit; the datasheet gives the figures as drawn now. Eco
quiescent current then rose by the two comparator tails and the pull-up's bias, about 1 uA
at tt. Full start-up settles sooner, since the boost slews VG from the first microsecond.
In eco at 10 uA at ff_hot that start-up rang while the boosts handed VG back and forth,
and full mode cycled after a load drop with nanofarads beside VOUT, until the comparator
tails were widened to four and two bias units (note on the boost after a load drop). On
the schematic the eco step gave 65.9 / 60.4 / 80.5 mV under and 90.4 / 96.6 / 79.7 mV over
at tt / ss_cold / ff_hot with the first cut, before the mismatch and wiring changes above.
