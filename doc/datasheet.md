# weyreg datasheet

## Description

weyreg is a capless low-dropout regulator for SKY130 that makes a 1.2 V rail for on-die
logic from a 1.62 to 1.98 V input shared with switching digital. It needs no capacitor
outside the IP: 200 pF of MIM capacitance sits on VOUT, and the loop stays stable with
anything from 0 to 3.3 nF more beside it, which is what clocked logic needs of its own.
MODE selects eco, for 10 uA to 0.5 mA at 7.5 uA of quiescent current, or full, for
50 uA to 5 mA at 8.6 uA, where the rail rejects 22.4 dB or more of input ripple at
100 kHz (sign-off run of the table below, core extracted).

The loop is a Miller-compensated two-stage amplifier whose second stage is the pass
device. The error amplifier is an nfet_01v8_lvt differential pair, 80/4 um a side as two
halves in a common-centroid quad, with a pfet_01v8 current mirror of 36/2 um on VIN, so
VG follows input ripple and the pass device's gate-source voltage stays nearly constant.
The pass device is 800 um of pfet_01v8 at 0.25 um in 160 fingers. One more of those
fingers is the replica: it carries 1/160 of the load current, which is folded into the
amplifier's tail (load/285, and load/95 in eco) and into the diode that biases the
nulling resistor. The crossover therefore falls with the output pole gm/C of the pass
device as the load falls, which keeps the margin with nanofarads beside VOUT. A Miller
capacitor from VG to node X and a nulling resistor from X to VOUT compensate the loop; the
nulling resistor is 28 fingers of pfet_01v8_lvt 1/0.35 in triode in an n-well at VOUT, with
its gate one four-finger diode drop below VOUT. A self-biased beta multiplier with a
start-up branch sets the fixed currents, and a res_high_po divider with an 11 pF
feed-forward MIM capacitor feeds VOUT/2 back to the pair.

```
 VIN ──────────┬─────────────────┬──────────────────────┬──────────
               │                 │                      │
         ┌─────┴─────┐    ┌──────┴───────┐        ┌─────┴──────┐
 EN ────►│   bias    │───►│ error amp    │── VG ─►│ pass PMOS  │
 MODE ──►│ beta-mult │    │ nmos pair,   │        └─────┬──────┘
         └───────────┘    │ pmos mirror  │◄─ Cc ─┐      │ VOUT ──► logic load
 VREF ───────────────────►│              │       X      │
                   FB ───►│              │       Rz ────┤   (triode pmos, gate from
                    ▲     └──────────────┘              │    the replica's diode)
                    │                              ═════╪═════ Cout 200 pF (MIM)
                    └──── divider res_high_po 1:1, Cff ◄┘
```

The tail is 110 nA of fixed current plus the load's copy in eco, with 23.8 pF of Miller
capacitance, each half with its own nulling resistor. Full adds a 0.5 uA leg to the
fixed tail, which turns on over about a microsecond, drops eco's extra copy of the load
current, and turns the eco half's nulling resistor off with its gate at VIN. The eco half
then stays on VG with its free plate held at VOUT through a long lvt pmos, so it carries
almost no signal and reconnecting it shares no charge. For about 50 us after EN rises a
transmission gate ties that plate to VOUT, so a start-up moves its charge and the plate
never follows VG below VSS. A sink of about 15 nA on VG keeps the sign of the loop's gain
at DC over mismatch, where the tail's dependence on VG nearly cancels the amplifier's
output conductance (note on the sink on VG).

Large, fast errors have their own path, the fast boost. Two comparators watch FB against
VREF, each a five-transistor OTA with its inputs ratioed 2:1 (4/2 lvt devices), so each
sits firmly off at balance and trips once FB is about nVt ln 2 away: 20 to 40 mV on VOUT
over the corners for a fast error, since FB follows VOUT through the feed-forward
capacitor. The pull-down's comparator runs on four bias units and the pull-up's on two, so
each releases soon after FB is back inside the dead band and the two do not hand VG back
and forth after a load drop with nanofarads beside VOUT (note on the boost after a load
drop). One pulls VG down with sixteen bias units (8.9 uA at tt, 6.6 to 12.6 uA over the
corners), the other pulls it up with 2.3 uA (1.1 to 4.5 uA), until FB is back inside the
dead band (operating point of the pull-down and pull-up on the bias block, schematic; note
on the fast boost). At rest both are off, so the small-signal loop, its margins and PSRR
are those of the loop alone; the comparators and the pull-up's bias add about 3 uA (row
iq_eco: 7.49 uA in the sign-off run below against 4.53 uA before the fast boost, extracted
core). In eco the nulling resistor of the eco half turns on over a few microseconds after
MODE falls, through long switches into a gate capacitor, so a switch to eco hands the eco
plate's charge to VOUT slowly.

The core (bias, amplifier and compensation network) is drawn; the pass device, the
divider and the output capacitor are schematic blocks with estimated wire loads. The drawn
core is 345.4 by 130.7 um, 45,150 um² (`signoff run signoff/weyreg_core.toml`: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, LVS match).

![drawn core](layout.png)

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input, shared with switching digital |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail |
| VREF | input | 0.6 V | reference, gate load only |
| EN | input | VSS or VIN | high enables; low turns off the bias and pulls VG to VIN, and the fast boost's comparator outputs then float, so the IP draws more than leakage with EN low |
| MODE | input | VSS or VIN | low selects eco, high selects full |

## Operating conditions

| Quantity | Eco | Full |
|---|---|---|
| input voltage VIN | 1.62 to 1.98 V | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C | -40 to 125 C |
| load current | 10 uA to 0.5 mA | 50 uA to 5 mA |
| capacitance beside VOUT, outside the IP | 0 to 3.3 nF | 0 to 3.3 nF |
| load for 45 degrees with 3.3 nF beside VOUT | from about 3 uA | from 50 uA |
| VREF | 0.6 V, simulated behind 10 kOhm and 0.5 pF | the same |
| EN and MODE high | above VIN/2, at VIN | the same |

## Electrical characteristics

Min, Typ and Max are taken over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
passives high) and ff_hot (1.98 V, 125 C, passives low); Typ is tt, and where a row
sweeps load, line, temperature or mismatch at a corner, each column holds the worst of
that sweep. Rows at one corner are those that the specification states at the typical
corner. The table is printed by `python3 doc/results.py` from the values of the sign-off
run `signoff run signoff/weyreg.toml` in the clean-clone run of `.ci/run` on commit
5c22860 (2026-12-26, 20:50 to 21:22 UTC).
Source "extracted core" means transistors with the
core simulated from its extracted netlist with wiring capacitance and the pass device,
divider and output capacitor on the schematic; "model" means the behavioural model with
its parameters fitted at the corner. Rows from pm_eco_rail_3n3 on are the project's own;
stretch rows gate nothing. Rows with mismatch (vout_mismatch_*, pm_*_mismatch) hold over
30 fixed-seed samples, pm_*_mismatch at every sign-off corner with 3.3 nF beside VOUT;
vout_after_drop_mismatch holds over 12 samples at tt. Rows psrr_dc_eco_ss_1v98 and
psrr_dc_full_ss_1v98 run at ss_cold's process, passives and temperature with VIN at 1.98 V,
where the bias start-up's pull-up is strongest.

| Row | Min | Typ | Max | Limit | Unit | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|---|
| psrr_dc_eco | 54 | 56.9 | 57.9 | at least 50 | dB | ff_hot | extracted core | met |
| psrr_dc_full | 58.7 | 66.6 | 66.6 | at least 50 | dB | ss_cold | extracted core | met |
| psrr_100k | 22.4 | 23 | 23 | at least 20 | dB | ss_cold | extracted core | met |
| psrr_1m | 5.11 | 5.99 | 6.13 | at least 10 | dB | ss_cold | extracted core | missed (stretch) |
| pm_eco | 91.3 | 92.6 | 94.5 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full | 87 | 87.7 | 88.5 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco | 16.8 | 23.6 | 26.2 | at most 100 | us | ss_cold | extracted core | met |
| startup_full | 14.2 | 17.8 | 22.6 | at most 100 | us | ss_cold | extracted core | met |
| bias_startup | 1.5 | 3.55 | 7.67 | at most 100 | us | ff_hot | extracted core | met |
| vout_accuracy_eco | 0.581 | 1.15 | 1.38 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_accuracy_full | 0.286 | 0.526 | 0.621 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_mismatch_eco | 0.497 | 1.5 | 1.5 | at most 2.5 | % | tt | extracted core | met |
| vout_mismatch_full | 0.186 | 0.787 | 0.787 | at most 2.5 | % | tt | extracted core | met |
| function_typical | 1.71 | 1.71 | 1.71 | at most 2.5 | % | tt | extracted core | met |
| function_eco | 1.75 | 1.76 | 1.83 | at most 2.5 | % | ss_cold | extracted core | met |
| function_full | 1.68 | 1.71 | 1.76 | at most 2.5 | % | ss_cold | extracted core | met |
| function_logic_eco | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| function_logic_full | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| undershoot | 50.4 | 55.9 | 63 | at most 150 | mV | ff_hot | extracted core | met |
| dropout | 107 | 183 | 200 | at most 300 | mV | ss_cold | extracted core | met |
| iq_eco | 7.49 | 7.49 | 7.49 | at most 24 | uA | tt | extracted core | met |
| iq_full | 8.61 | 8.61 | 8.61 | at most 120 | uA | tt | extracted core | met |
| iq_eco_stretch | 7.49 | 7.49 | 7.49 | at most 12 | uA | tt | extracted core | met (stretch) |
| model_psrr_100k | 0.281 | 0.332 | 0.368 | at most 3 | dB | ff_hot | model against the extracted core | met |
| pm_eco_rail_3n3 | 54.7 | 56.2 | 60.9 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_rail_3n3 | 47.6 | 50.8 | 55.9 | at least 45 | deg | ff_hot | extracted core | met |
| mode_toggle | 2.5 | 3.07 | 3.51 | at most 30 | mV | ss_cold | extracted core | met |
| vout_no_reference_eco | 0.125 | 0.164 | 20.1 | at most 100 | mV | ff_hot | extracted core | met |
| vout_no_reference_full | 0.103 | 0.132 | 44.2 | at most 100 | mV | ff_hot | extracted core | met |
| pm_eco_rail_0n3 | 85 | 86.8 | 89.9 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_rail_0n3 | 81 | 82.4 | 84.3 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco_rail_0n3 | 17.8 | 21.8 | 25.6 | at most 100 | us | ss_cold | extracted core | met |
| startup_full_rail_0n3 | 13.6 | 17.7 | 22.7 | at most 100 | us | ss_cold | extracted core | met |
| undershoot_rail_0n3 | 53 | 59.8 | 66.2 | at most 150 | mV | ff_hot | extracted core | met |
| undershoot_eco | 78.7 | 78.7 | 81 | at most 150 | mV | ff_hot | extracted core | met (stretch) |
| overshoot_eco | 89.6 | 103 | 105 | at most 150 | mV | ss_cold | extracted core | met (stretch) |
| psrr_100k_model | 22.1 | 22.7 | 22.7 | at least 20 | dB | ss_cold | model | met |
| pm_eco_mismatch | 53 | 54.1 | 63.2 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_mismatch | 46 | 49 | 57.9 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco_rail_3n3 | 12.3 | 12.3 | 18.8 | at most 100 | us | ff_hot | extracted core | met |
| startup_full_rail_3n3 | 10.5 | 15.4 | 21.3 | at most 100 | us | ss_cold | extracted core | met |
| undershoot_rail_3n3 | 55.7 | 59 | 63.7 | at most 150 | mV | ff_hot | extracted core | met |
| pm_eco_rail_4n7 | 49.6 | 50.4 | 54.5 | at least 45 | deg | ff_hot | extracted core | met (stretch) |
| pm_full_rail_4n7 | 41.2 | 44.2 | 49.2 | at least 45 | deg | ff_hot | extracted core | missed (stretch) |
| mode_toggle_after_start | 1.3e-06 | 1.3e-06 | 0.00108 | at most 30 | mV | ff_hot | extracted core | met |
| mode_toggle_after_start_settle | 12.5 | 15.2 | 19.9 | at most 100 | us | ss_cold | extracted core | met |
| mode_toggle_after_drop | 14.8 | 14.8 | 21.4 | at most 30 | mV | ff_hot | extracted core | met |
| bias_startup_fast_eco | 11.4 | 16.7 | 21.8 | at most 100 | us | ss_cold | extracted core | met |
| bias_startup_fast_full | 3.66 | 11.9 | 31.6 | at most 100 | us | ss_cold | extracted core | met |
| device_rating | 170 | 265 | 297 | at most 100 | mV | ss_cold | extracted core | missed |
| device_rating_edges | 327 | 353 | 370 | at most 100 | mV | ss_cold | extracted core | missed (stretch) |
| vout_after_drop | 0.0971 | 0.294 | 0.47 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_after_drop_mismatch | 0.00157 | 0.455 | 0.455 | at most 2.5 | % | tt | extracted core | met |
| psrr_dc_eco_ss_1v98 | 58.8 |  | 58.8 | at least 50 | dB | ss_cold at 1.98 V | extracted core | met |
| psrr_dc_full_ss_1v98 | 66.9 |  | 66.9 | at least 50 | dB | ss_cold at 1.98 V | extracted core | met |

The drawn core alone (`signoff run signoff/weyreg_core.toml`, extracted) has an amplifier
gain from FB to VG of at least 40 dB in both modes with the pass device's gate as its load
(rows core_gain_eco and core_gain_full). With nothing beside VOUT the loop crosses over at
10.7 to 349 kHz in eco and 64.8 kHz to 1.80 MHz in full over the load range and the corners,
rising with the load (loop bench of the sign-off run, extracted core).

## Typical curves

All curves come from the raw files of the sign-off run above, with the core extracted, and
are drawn by `python3 doc/plots.py`; the drawn core by `python3 doc/layout_plot.py`.

![PSRR against frequency per corner](psrr.png)

![phase margin against load](margin.png)

![loop gain](loop.png)

![start-up from EN](startup.png)

![load steps](steps.png)

![MODE toggle under load](toggle.png)

## Normal operation

Raise EN with MODE set: the rail settles within 2.5 % of 1.2 V in 22.6 us or less in full
and 26.2 us or less in eco, where the fast boost's pull-down moves the Miller charge
(rows startup_full and startup_eco). In eco the regulator draws 7.5 uA at the least load,
divider included, and in full 8.6 uA; the amplifier's current then grows with the load, by
load/95 in eco and load/285 in full. The loop holds at least 87.0 degrees of phase margin
with nothing beside VOUT, and at least 47.6 degrees (full) and 54.7 degrees (eco) with
3.3 nF (rows
pm_full, pm_eco, pm_full_rail_3n3 and pm_eco_rail_3n3 of the sign-off run, extracted core). The rail
rejects 22.4 dB or more of input ripple at 100 kHz in full at 5 mA; eco gives about
3 dB at 100 kHz at 100 uA (model bench of the sign-off run, transistors).

## Behavioural model

`model/weyreg.va` is a Verilog-A view with the IP's pins, built by `make model` with
OpenVAF into build/model/weyreg.osdi and loaded in ngspice by `pre_osdi`. It holds the
amplifier's transconductance, output conductance, mirror pole and VG's tracking of VIN in
each mode; the pass device's current law from weak to strong inversion with its
capacitances; the Miller capacitors with nulling resistors that follow 1/gm of the pass
device; the divider with its feed-forward capacitor; and the output capacitor. It is
continuous-time and has no noise. Its parameters are fitted at each corner from block
simulations of the transistors by the model bench (`signoff sim signoff/weyreg.toml model
--corner tt`), which writes them as a `.model` card. The amplifier's tail follows the
pass current as the circuit's does, its input pair's gm follows the tail from weak to
strong inversion, and the fast boost is a pull-down and a pull-up on VG that turn on
beyond a fitted error on FB. The model bench holds it to the transistors at six loads,
three a mode (note on the model fit).

Model against transistors, PSRR in dB, full mode at 5 mA and eco at 100 uA:

| Corner | Full, 100 kHz | Full, DC | Full, 1 MHz | Eco, 100 kHz | Eco, DC |
|---|---|---|---|---|---|
| tt | 22.71 / 23.04 | 67.09 / 67.32 | 6.08 / 5.99 | 3.00 / 2.99 | 65.17 / 65.41 |
| ss_cold | 22.12 / 22.40 | 59.05 / 58.75 | 5.17 / 5.11 | 3.06 / 3.01 | 68.75 / 68.11 |
| ff_hot | 22.27 / 22.63 | 68.49 / 68.86 | 6.22 / 6.13 | 2.65 / 2.65 | 61.52 / 61.78 |

These are the model bench's figures in the sign-off run of the table above (transistors
with the core extracted).

The long records on the model (`make records`, in the model records document) were run
at 2026-12-25 19:00 UTC on the design before the tail followed the load, and have not
been run again on this model; their figures and plots describe that design.

![model rejection spectra](model_spectra.png)

![model eco profile](model_eco_profile.png)

![model full profile](model_full_profile.png)

## Integration notes

**Capacitance beside VOUT.** Place the rail capacitance that the logic needs for its own
clocked charge: logic drawing I at clock f dips the rail by I/(f C) at each edge, so C =
I/(f x 30 mV) keeps that dip at 30 mV, 2.7 nF for 4 mA and 3.3 nF for 5 mA at 50 MHz.
Anything from 0 to 3.3 nF beside VOUT is stable: at least 45 degrees over each mode's load
range at every sign-off corner and over 30 mismatch samples at each (rows pm_eco_rail_3n3,
pm_full_rail_3n3, pm_eco_mismatch and pm_full_mismatch), and the rail settles after a load
drop in either mode (load drops, below). With 4.7 nF eco holds 49.6 degrees and full 41.2
degrees at ff_hot (stretch rows). Below eco's least load the margin with 3.3 nF falls: at
0.1 uA beside the divider the worst of 30 mismatch samples holds 39.0 to 40.1 degrees at
the three corners, and every sample holds 45 degrees from 2.2 uA at tt and ss_cold and
from between 2.2 and 4.6 uA at ff_hot (`signoff sim` of the loop bench at 0.1 to 10 uA on
5c22860, 30 samples, extracted core, outside CI); with nothing beside VOUT eco holds 84.3
degrees or more down to 0.1 uA. The whole-circuit bench runs 28 flops of sky130_fd_sc_hd
logic at 50 MHz from the rail beside the rest of the load drawn as one 2 ns triangle of
charge at each clock edge, with I/(f x 30 mV) beside VOUT and the 30 mV, 100 kHz tone on
VIN through its crest and trough: the rail stays within 1.83 % of 1.2 V in eco at 0.3 mA
and 1.76 % in full at 4 mA, with no logic error at any corner (rows function_eco and
function_full).

**Load drops.** When logic beside the rail stops its clock, the load falls and its
decoupling stays. In full mode, after the load falls from 5 mA to 0.15, 0.3 or 0.5 mA in
1 us with 2.2 or 3.3 nF beside VOUT, the rail overshoots by 53 to 73 mV and then stays
within 0.47 % of 1.2 V over the last 100 us of 300 us at every sign-off corner, and within
0.46 % over 12 mismatch samples at tt (rows vout_after_drop and vout_after_drop_mismatch).
Drops to 50 uA to 1 mA with 0.5 to 3.3 nF, six crossings of supply, process and
temperature, and 40 samples at ff_hot settled too on the core before the start-up copy and
the mirror changed (note on the boost after a load drop, extracted core, outside CI; not
rerun on this core). In eco, drops from 0.5 mA to 10, 50 and 100 uA in 1 us with 0, 1 and 3.3 nF
beside VOUT settle within 1.41 % of 1.2 V at the three corners, the level at 10 uA itself
included (`signoff sim` of the drop bench in eco on 5c22860, extracted core, outside CI).

**EN and MODE.** Both are CMOS inputs referred to VIN, not to VOUT: drive them from the
VIN domain, low at VSS and high at VIN. MODE may be switched under load in either
direction: at 0.3 mA, with the load visiting 50 uA in eco and 5 mA in full between the
toggles, VOUT stays within 3.5 mV of its level (row mode_toggle). For 26 to 42 us after EN
rises (toggle_start deck on the schematic at the three corners, outside CI) the eco half's
free plate is tied to VOUT, so a switch to eco during a full-mode
start-up shares no charge: switched 20 us after EN at 0.3 mA, the start-up settles within
19.9 us and rises at most 0.001 mV above its settled level (rows mode_toggle_after_start
and mode_toggle_after_start_settle). A switch to eco 2 us after a 5 mA to 0.3 mA drop
adds 14.8 to 21.4 mV to what the drop itself does, 60 to 72 mV of overshoot (row
mode_toggle_after_drop, judged against a copy of the IP held in full).

**Device rating.** Through power-up, EN and MODE edges no transistor holds more than VIN +
0.1 V for longer than 10 ns, except at the bias start-up's sense node, which the long
pull-up's channel charge drives 170 to 297 mV beyond VIN for tens of nanoseconds when EN
rises. While EN is low the pull-down switch's source can be kicked below VSS, where only
leakage restores it: over the rating bench's 50 us with EN low no transistor holds more
than VIN + 0.1 V at the three corners (at most 43 mV above VIN, at ss_cold, read from the
rating records of the sign-off run of 5c22860 over 100 to 150 us), but longer times with
EN low, where the switch held VIN + 0.26 V at ss_cold on an earlier core (runs outside the
project), have no run on this one; the kit buffer's fast EN and MODE edges also kick the
enable and mode inverters' outputs and the bias sense node 0.33 to 0.37 V beyond the rails
for under 10 ns (rows device_rating and device_rating_edges of the sign-off run, extracted
core, note on device rating). The eco plate stays between -0.077 and 1.40 V, and the fixed
plate X between -0.91 and 1.36 V (rating bench of the sign-off run), which reverse-biases
the nulling resistor's drain in its n-well at VOUT. VREF is assumed to come with VIN: a
reference that arrives after the start window has closed is not covered (design review,
row 29).

**Start-up overshoot.** The highest VOUT after EN rises, at the least and greatest load
(startup bench of the sign-off run, extracted core):

| Corner | Eco | Full |
|---|---|---|
| tt | 1.210 V | 1.205 V |
| ss_cold | 1.206 V | 1.203 V |
| ff_hot | 1.216 V | 1.207 V |

With 3.3 nF beside VOUT the eco start-up rises at most 13.4 mV above its settled level and
settles within 18.8 us, and the full one within 2.1 mV and 21.3 us (rows
startup_eco_rail_3n3 and startup_full_rail_3n3).

**Reference absent.** With EN high and VREF held at VSS the rail stays under 44.2 mV in
full and 20.1 mV in eco at every corner (rows vout_no_reference_eco and
vout_no_reference_full): with both inputs at VSS each comparator of the fast boost leaks
more on its wide side, which holds both switches off, and the rail's level is set where
the 15 nA sink on VG draws the pass device's gate down until it conducts, highest at
ff_hot. Logic on the rail sees no supply until VREF is present.

**Load steps.** A 0.5 to 5 mA step with a 1 us edge in full undershoots by at most
63.0 mV with nothing beside VOUT and 63.7 mV with 3.3 nF (rows undershoot and
undershoot_rail_3n3). A 10 uA to 0.5 mA step in eco, and back (stretch rows undershoot_eco
and overshoot_eco of the sign-off run, extracted core):

| Corner | Undershoot | Overshoot |
|---|---|---|
| tt | 78.7 mV | 104 mV |
| ss_cold | 80.0 mV | 106 mV |
| ff_hot | 81.0 mV | 89.6 mV |

The eco loop crosses over at 11 to 13 kHz at 10 uA, since its tail follows the load and
starts from 110 nA, so the step is carried by the fast boost, which acts once VOUT has
moved 20 to 40 mV.

## Known limits

Every item on `signoff/pending`, with its figure:

| Item | Figure |
|---|---|
| device rating (device_rating) | 170 to 297 mV above VIN for tens of nanoseconds at the bias sense node when EN rises (extracted core); while EN is low the pull-down switch's source can be kicked below VSS, which the rating bench's 50 us with EN low does not show held beyond VIN + 0.1 V, and longer times with EN low have no run on this core |
| nanosecond edge kicks (device_rating_edges, stretch) | 327 to 370 mV above VIN for under 10 ns |
| reference after the start window | the eco plate near -0.5 V and the eco nulling resistor's oxide 0.4 V beyond VIN + 0.1 V (design review, few-device run); no bench raises VREF late |
| crossings | psrr_100k 17.3 dB at fs, 125 C, 1.98 V and psrr_dc_eco 47.7 dB at ff, -40 C, 1.98 V (crossings record, schematic, design before the fast boost); the crossings and the MODE toggle record have not been run on this design |
| psrr_1m (stretch) | 5.1 dB at ss_cold against 10 dB, extracted core |
| 4.7 nF beside VOUT (stretch) | 41.2 degrees in full at ff_hot |
| amplifier tail headroom | 31 and 36 mV above saturation at ss, -40 C, full, 5 mA, against the plan's 100 mV; the replica current's copy 22 mV into triode (make sizing, schematic) |
| bias start-up pull-up | its 0.42/20 size lies in a bin whose ss card fails BSIM's parameter check |
| eco quiescent current | 7.49 uA at tt (row iq_eco) against the plan's 6 uA; the specification's 24 uA and the stretch 12 uA are met |
| gain at DC | PSRR at DC in eco 54.0 dB at ff_hot (row psrr_dc_eco) against the plan's 60 dB of loop gain; the specification's 50 dB is met |
| behavioural model | its long records describe the design before the tail followed the load |

## Figures and their sources

Every figure above names its run. Transistor figures use the kit's devices with junction
areas on every MOSFET and estimated wire loads on the pass device; the core is simulated
from its extracted netlist with wiring capacitance in the sign-off run, and the pass
device, divider and output capacitor are schematic. Figures marked schematic come from
`make crossings` and `make mode-toggle`, which run the decks on the schematic at the
sign-off corners and the crossings. Model figures come from the model bench and from
`make records`, whose parameters are fitted from block simulations of the extracted core
and the schematic blocks at the same corner. Noise was not simulated.
