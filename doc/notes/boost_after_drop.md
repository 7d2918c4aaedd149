# Fast boost after a load drop

## Failure

In full mode with 2.2 or 3.3 nF beside VOUT, a load that falls from 5 mA to 0.15, 0.3 or
0.5 mA in 1 us left VOUT cycling between about 1.15 and 1.31 V with a period of 2.5 us,
and it never settled. On the drop bench before this change (`signoff sim` of rows
vout_after_drop and vout_after_drop_mismatch, extracted core, outside CI) every one of the
six drops at ff_hot cycled, 5.5 to 9.2 % off 1.2 V over the last 100 us of 300 us, while
tt and ss_cold settled within 0.22 %. Over 12 fixed-seed samples at tt, 12 of the 72 runs
over the three light loads and two capacitances cycled, up to 7.6 %; at 0.3 mA that was
2 of 12 with 2.2 nF and 4 of 12 with 3.3 nF. Twelve samples at ff_hot with 3.3 nF and
0.3 mA cycled in all twelve (run on the extracted netlist outside CI).

The two boosts took turns. The drop's overshoot trips the pull-up, which holds VG moving
up for as long as VOUT stays 30 mV high. With 3.5 nF on VOUT and 0.3 mA of load, VOUT
falls at no more than 86 mV/us, so the pull-up stays on for about a microsecond and leaves
VG at 1.58 V at ff_hot, where 0.3 mA needs 1.35 V and the pass device is off. The
amplifier's tail follows the pass current, so with the pass device off it falls to its
fixed 0.6 uA and moves VG back slowly, and VOUT falls 70 mV. There the pull-down trips,
and before its comparator releases it has moved VG down by 0.4 V in 0.2 us (12.6 uA on
about 6 pF, since at that speed the Miller capacitor sits behind Rz). The pass device then
carries several times the load, VOUT rises past the pull-up's trip point and the cycle
repeats. With either switch's gate tied off in the same extracted netlist the run settles
within 0.28 % (outside CI). The issue that reported the fault found the schematic core
settling, a run not repeated here: the wiring on the comparators' output nodes slows their
release, and that delay sets how far each boost carries VG past the level that the load
needs. No row looked at the rail after a drop, since the step bench ends 40 us after its
release and the loop rows are small-signal, where both comparators are off.

## Attempts

Each was tried on the extracted core's netlist with the devices added by hand, on the drop
bench at ff_hot with 3.3 nF and 0.3 mA, and then on the seven failing cases above (four
mismatch samples at tt and three drops at ff_hot), outside CI.

1. A hold-off that blocks the pull-down for about 3 us after the pull-up has acted (a
   pmos on kick_up charging a gate capacitor, a bias-unit sink discharging it, and a
   switch in series with the pull-down). VOUT fell further during the hold, the pull-down
   then tripped on a larger error, and the cycle grew: 14.1 %.
2. The same hold-off for 5 to 8 us, both as a block and as a wider trip point (four more
   FB-side devices switched into the pull-down's comparator, which moves it to about
   nVt ln 6). The drop settled in all seven cases, 0.02 to 0.34 %. But an eco start-up at
   10 uA at ff_hot with 0.3 nF then cycled with the hold's period and never settled
   (VOUT 1.10 to 1.28 V at 150 us), and a load that returned to 5 mA 1 us after the drop
   dipped to 0.91 V with the block and 1.02 V with the wider trip point, against 1.08 V
   without a hold-off.
3. Faster comparators: two bias units on the pull-down's comparator and one on the
   pull-up's, in place of one and a half. All seven cases settled (0.01 to 0.35 %), the eco
   start-up settled in 10.2 us without overshoot, and a return to 5 mA 1 to 6 us after
   the drop dipped to 1.11 to 1.15 V. Drawn, both rows were met (0.35 % at the corners,
   0.38 % over the samples at tt; `signoff sim` of the drop bench), but 2 of 40 samples
   at ff_hot with 3.3 nF and 0.3 mA still cycled (6.3 %), and at ff_hot without
   mismatch 20 fF more on each comparator's output node brought the cycle back.
4. Four bias units on the pull-down's comparator and two on the pull-up's. At ff_hot the
   drop settles with 90 fF more on each output node, drawn and with the 7 nA sink on VG,
   and so it does with three and three; three and one, two and two, and four and one fail
   there at 90 or 45 fF, so both comparators set the margin (netlist of the third attempt
   with devices added).

## Fix

The pull-down's comparator runs on four bias units (16/1 in four fingers) and the pull-up's
on two (8/1 in two). Each comparator's output node moves on four times the current, so it
releases soon after FB comes back inside the dead band and each boost leaves VG near the
load's level. The drawn output nodes carry about 30 fF, so the margin is three times the
wiring. A hold-off was not kept: any hold long enough to cover the light-load loop's
recovery also holds the pull-down back when the load returns, and it turns the eco
start-up's decaying ringing into a cycle. The trip points move out by about 3 mV, since
the inputs leave weak inversion (note on the fast boost). The tails add about 2 uA of
quiescent current in both modes, above the plan's 6 uA budget for eco and within the
specification's 12 uA stretch row.

## Result

Rows vout_after_drop and vout_after_drop_mismatch are in the project's configuration, held
to the 2.5 % of the first use case.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout_after_drop, worst of three loads and two capacitances | 0.297 % | 0.185 % | 0.471 % |
| vout_after_drop_mismatch, worst of 12 samples and two capacitances | 0.450 % | | |
| drop overshoot, 5 mA to 0.3 mA, 3.3 nF | 57.8 mV | 60.2 mV | 62.3 mV |
| iq_eco / iq_full | 7.49 / 8.61 uA | | |

These come from the clean-clone run of `.ci/run` on 78bb1c6, with the core extracted. The
eco step rows gained from the faster release: undershoot_eco 80.9 mV and overshoot_eco
106 mV at worst, against 125 and 111 mV before, and the eco start-up at 10 uA at ff_hot,
which rang for about 40 us up to 88 mV above 1.2 V, now peaks at 1.216 V and settles in
16.9 us.

Outside CI, on the extracted core with the comparators as drawn and the sink on VG still at
7 nA (before the note on the sink on VG; drop bench decks of the sign-off tool with their
corner changed): drops to 50, 150, 300 and 500 uA with 1, 2.2 and 3.3 nF at ff,
1.62 V, 125 C; tt, 1.98 V, 125 C and 85 C; ff, 1.98 V, -40 C and 60 C; and ss, 1.62 V,
125 C settled within 0.44 % in all 72 runs, where before this change ff, 1.98 V, 60 C
cycled in three (7.1 to 8.4 %). Drops to 50 uA to 1 mA with 0.5 to 3.3 nF at ff_hot
settled within 0.45 %, and 40 samples at ff_hot with 3.3 nF within 0.71 % at 0.3 mA and
0.67 % at 0.5 mA.
