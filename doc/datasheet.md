# weyreg datasheet

## Description

weyreg is a capless low-dropout regulator for SKY130 that makes a 1.2 V rail for on-die
logic from a 1.62 to 1.98 V input shared with switching digital. It needs no capacitor
outside the IP: 200 pF of MIM capacitance sits on VOUT, and the loop stays stable with
anything from 0 to 3.3 nF more beside it, which is what clocked logic needs of its own.
MODE selects eco, for 10 uA to 0.5 mA at 4.5 uA of quiescent current, or full, for
50 uA to 5 mA at 5.7 uA, where the rail rejects 22.4 dB or more of input ripple at
100 kHz (sign-off run of the table below, core extracted).

The loop is a Miller-compensated two-stage amplifier whose second stage is the pass
device. The error amplifier is an nfet_01v8_lvt differential pair, 80/4 um a side as two
halves in a common-centroid quad, with a pfet_01v8 current mirror of 24/2 um on VIN, so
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
never follows VG below VSS. A sink of about 7 nA on VG keeps the sign of the loop's gain
at DC over mismatch, where the tail's dependence on VG nearly cancels the amplifier's
output conductance.

The core (bias, amplifier and compensation network) is drawn; the pass device, the
divider and the output capacitor are schematic blocks with estimated wire loads. The drawn
core is 346.0 by 128.5 um, 44,470 um² (`signoff run signoff/weyreg_core.toml`: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, LVS match).

![drawn core](layout.png)

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input, shared with switching digital |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail |
| VREF | input | 0.6 V | reference, gate load only |
| EN | input | VSS or VIN | high enables; low turns off the bias, pulls VG to VIN and draws leakage only |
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
52ad14e (2026-12-26, 00:08 to 00:30 UTC).
Source "extracted core" means transistors with the
core simulated from its extracted netlist with wiring capacitance and the pass device,
divider and output capacitor on the schematic; "model" means the behavioural model with
its parameters fitted at the corner. Rows from pm_eco_rail_3n3 on are the project's own;
stretch rows gate nothing. Rows with mismatch (vout_mismatch_*, pm_*_mismatch) hold over
30 fixed-seed samples, pm_*_mismatch at every sign-off corner with 3.3 nF beside VOUT.

| Row | Min | Typ | Max | Limit | Unit | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|---|
| psrr_dc_eco | 63.5 | 64.7 | 66.1 | at least 50 | dB | ff_hot | extracted core | met |
| psrr_dc_full | 60.1 | 69.2 | 71.3 | at least 50 | dB | ss_cold | extracted core | met |
| psrr_100k | 22.4 | 23 | 23 | at least 20 | dB | ss_cold | extracted core | met |
| psrr_1m | 5.18 | 6.06 | 6.2 | at least 10 | dB | ss_cold | extracted core | missed (stretch) |
| pm_eco | 91.3 | 92.6 | 94.6 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full | 88.1 | 88.6 | 89.3 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco | 13.7 | 20.3 | 30.4 | at most 100 | us | ss_cold | extracted core | met |
| startup_full | 16.6 | 24.4 | 36.7 | at most 100 | us | ss_cold | extracted core | met |
| bias_startup | 0 | 0.489 | 2.59 | at most 100 | us | ff_hot | extracted core | met |
| vout_accuracy_eco | 0.363 | 0.706 | 0.821 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_accuracy_full | 0.204 | 0.384 | 0.443 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_mismatch_eco | 0.168 | 0.898 | 0.898 | at most 2.5 | % | tt | extracted core | met |
| vout_mismatch_full | 0.127 | 0.58 | 0.58 | at most 2.5 | % | tt | extracted core | met |
| function_typical | 1.69 | 1.69 | 1.69 | at most 2.5 | % | tt | extracted core | met |
| function_eco | 1.78 | 1.78 | 1.84 | at most 2.5 | % | ss_cold | extracted core | met |
| function_full | 1.68 | 1.69 | 1.75 | at most 2.5 | % | ss_cold | extracted core | met |
| function_logic_eco | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| function_logic_full | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| undershoot | 51.5 | 58.8 | 72.3 | at most 150 | mV | ff_hot | extracted core | met |
| dropout | 103 | 180 | 200 | at most 300 | mV | ss_cold | extracted core | met |
| iq_eco | 4.53 | 4.53 | 4.53 | at most 24 | uA | tt | extracted core | met |
| iq_full | 5.66 | 5.66 | 5.66 | at most 120 | uA | tt | extracted core | met |
| iq_eco_stretch | 4.53 | 4.53 | 4.53 | at most 12 | uA | tt | extracted core | met (stretch) |
| model_psrr_100k | 0.234 | 0.269 | 0.293 | at most 3 | dB | ff_hot | model against the extracted core | met |
| pm_eco_rail_3n3 | 52.2 | 54.6 | 60 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_rail_3n3 | 48 | 51.3 | 56.4 | at least 45 | deg | ff_hot | extracted core | met |
| mode_toggle | 1.83 | 2.08 | 2.08 | at most 30 | mV | tt | extracted core | met |
| vout_no_reference_eco | 0.0829 | 0.108 | 4.16 | at most 100 | mV | ff_hot | extracted core | met |
| vout_no_reference_full | 0.0578 | 0.0753 | 6.18 | at most 100 | mV | ff_hot | extracted core | met |
| pm_eco_rail_0n3 | 84.8 | 86.8 | 89.9 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_rail_0n3 | 81.9 | 83.3 | 85.1 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco_rail_0n3 | 19 | 23.9 | 32.8 | at most 100 | us | ss_cold | extracted core | met |
| startup_full_rail_0n3 | 16.4 | 24.2 | 36.3 | at most 100 | us | ss_cold | extracted core | met |
| undershoot_rail_0n3 | 54.2 | 62.9 | 78.4 | at most 150 | mV | ff_hot | extracted core | met |
| undershoot_eco | 140 | 176 | 200 | at most 150 | mV | ff_hot | extracted core | missed (stretch) |
| overshoot_eco | 138 | 168 | 191 | at most 150 | mV | ff_hot | extracted core | missed (stretch) |
| psrr_100k_model | 22.2 | 22.8 | 22.8 | at least 20 | dB | ss_cold | model | met |
| pm_eco_mismatch | 49.2 | 50.8 | 62.7 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_mismatch | 45.5 | 48.5 | 58.4 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco_rail_3n3 | 20.9 | 20.9 | 43.8 | at most 100 | us | ff_hot | extracted core | met |
| startup_full_rail_3n3 | 14.8 | 22.4 | 34 | at most 100 | us | ss_cold | extracted core | met |
| undershoot_rail_3n3 | 64.8 | 73.9 | 90.1 | at most 150 | mV | ff_hot | extracted core | met |
| pm_eco_rail_4n7 | 46.4 | 48.3 | 53.3 | at least 45 | deg | ff_hot | extracted core | met (stretch) |
| pm_full_rail_4n7 | 41.6 | 44.7 | 49.6 | at least 45 | deg | ff_hot | extracted core | missed (stretch) |
| mode_toggle_after_start | 12.7 | 59.2 | 359 | at most 30 | mV | ss_cold | extracted core | missed |
| mode_toggle_after_drop | 48 | 49 | 52.7 | at most 30 | mV | ff_hot | extracted core | missed |
| bias_startup_fast_eco | 13.1 | 13.1 | 43.8 | at most 100 | us | ff_hot | extracted core | met |
| bias_startup_fast_full | 12.9 | 13.2 | 39.1 | at most 100 | us | ss_cold | extracted core | met |
| device_rating | 180 | 278 | 332 | at most 100 | mV | ss_cold | extracted core | missed |
| device_rating_edges | 353 | 384 | 423 | at most 100 | mV | ss_cold | extracted core | missed (stretch) |

The drawn core alone (`signoff run signoff/weyreg_core.toml`, extracted) has an amplifier
gain from FB to VG of at least 40 dB in both modes with the pass device's gate as its load
(rows core_gain_eco and core_gain_full). With nothing beside VOUT the loop crosses over at
10.7 to 351 kHz in eco and 65 kHz to 1.82 MHz in full over the load range and the corners,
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

Raise EN with MODE set: the rail settles within 2.5 % of 1.2 V in 36.7 us or less in full
and 30.4 us or less in eco, where a slew-boost pull-down on VG, capped near 3 uA, moves
the Miller charge while the mirror's diode side is starved (rows startup_full and
startup_eco). In eco the regulator draws 4.5 uA at the least load, divider included, and
in full 5.7 uA; the amplifier's current then grows with the load, by load/95 in eco and
load/285 in full. The loop holds at least 88.1 degrees of phase margin with nothing
beside VOUT, and at least 48.0 degrees (full) and 52.2 degrees (eco) with 3.3 nF (rows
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
--corner tt`), which writes them as a `.model` card. The amplifier's transconductance is
fitted at the row's load: the model has no term for the tail that follows the load, so it
holds only near the load at which it was fitted.

Model against transistors, PSRR in dB, full mode at 5 mA and eco at 100 uA:

| Corner | Full, 100 kHz | Full, DC | Full, 1 MHz | Eco, 100 kHz | Eco, DC |
|---|---|---|---|---|---|
| tt | 22.75 / 23.02 | 69.14 / 69.23 | 6.15 / 6.06 | 2.94 / 3.01 | 70.89 / 70.91 |
| ss_cold | 22.17 / 22.40 | 59.92 / 60.07 | 5.24 / 5.18 | 2.96 / 3.04 | 72.84 / 72.90 |
| ff_hot | 22.31 / 22.60 | 71.33 / 71.33 | 6.30 / 6.20 | 2.61 / 2.67 | 68.73 / 68.74 |

These are the model bench's figures in the sign-off run of the table above (transistors
with the core extracted).

The long records on the model (`make records`, in the model records document) were run
at 2026-12-25 19:00 UTC on the design before the tail followed the load, and have not
been run again; their figures and plots describe that design.

![model rejection spectra](model_spectra.png)

![model eco profile](model_eco_profile.png)

![model full profile](model_full_profile.png)

## Integration notes

**Capacitance beside VOUT.** Place the rail capacitance that the logic needs for its own
clocked charge: logic drawing I at clock f dips the rail by I/(f C) at each edge, so
C = I/(f x 30 mV) keeps that dip at 30 mV, 2.7 nF for 4 mA and 3.3 nF for 5 mA at 50 MHz.
Anything from 0 to 3.3 nF beside VOUT is stable: at least 45 degrees over each mode's
load range at every sign-off corner and over 30 mismatch samples at each (rows
pm_eco_rail_3n3, pm_full_rail_3n3, pm_eco_mismatch and pm_full_mismatch). With 4.7 nF eco
holds 46.4 degrees and full 41.6 degrees at ff_hot (stretch rows). Below eco's least load
the margin with 3.3 nF falls: at 0.1 uA beside the divider it is 34.7 to 43.0 degrees over
mismatch at the three corners, and 45 degrees is reached from about 3 uA at ff_hot, 2.2 uA
at tt and 1 uA at ss_cold (loop bench, 0.1 to 10 uA, 30 samples, extracted core, outside
CI); with nothing beside VOUT eco holds 84.4 degrees or more down to 0.1 uA. The
whole-circuit bench runs 28 flops of sky130_fd_sc_hd logic at 50 MHz from the rail beside
the rest of the load drawn as one 2 ns triangle of charge at each clock edge, with
I/(f x 30 mV) beside VOUT and the 30 mV, 100 kHz tone on VIN through its crest and trough:
the rail stays within 1.84 % of 1.2 V in eco at 0.3 mA and 1.75 % in full at 4 mA, with no
logic error at any corner (rows function_eco and function_full).

**EN and MODE.** Both are CMOS inputs referred to VIN, not to VOUT: drive them from the
VIN domain, low at VSS and high at VIN. MODE may be switched under load in either
direction: at 0.3 mA, with the load visiting 50 uA in eco and 5 mA in full between the
toggles, VOUT stays within 2.1 mV of its level (row mode_toggle). For about 50 us after
EN rises the eco half's free plate is tied to VOUT, so a switch to eco during a full-mode
start-up shares no charge; the switch then moves VOUT only as far as the start-up has
still to go. At 50 uA a full-mode start-up settles within 36.7 us at ss_cold, so a switch
20 us after EN moves VOUT by 12.7 mV at tt and up to 359 mV at ss_cold (row
mode_toggle_after_start); 45 us after EN and later every corner and crossing stays
within 4.3 mV (MODE toggle record, schematic). Switching to eco within a few microseconds of a drop from 5 mA
adds to the drop's own overshoot: 2 us after a 5 mA to 0.3 mA drop VOUT moves by 48 to
53 mV (row mode_toggle_after_drop). Wait for the start-up to settle, and a few
microseconds after a large drop, before switching to eco.

**Device rating.** Through power-up, EN and MODE edges no transistor holds more than
VIN + 0.1 V for longer than 10 ns, except at the bias start-up's sense node, which the
long pull-up's channel charge drives 180 to 332 mV beyond VIN for tens of nanoseconds
when EN rises; the kit buffer's fast EN and MODE edges also kick inverter outputs 0.35 to
0.42 V beyond the rails for under 10 ns (rows device_rating and device_rating_edges, note
on device rating). The eco plate stays between -0.012 and 1.39 V.

**Start-up overshoot.** The highest VOUT after EN rises, at the least and greatest load
(startup bench of the sign-off run, extracted core):

| Corner | Eco | Full |
|---|---|---|
| tt | 1.206 V | 1.204 V |
| ss_cold | 1.204 V | 1.202 V |
| ff_hot | 1.210 V | 1.205 V |

**Reference absent.** With EN high and VREF held at VSS the rail stays under 6.2 mV at
every corner (rows vout_no_reference_eco and vout_no_reference_full), because the slew
boost's pull-down needs VREF on its series gate. Logic on the rail sees no supply until
VREF is present.

**Load steps.** A 0.5 to 5 mA step with a 1 us edge in full undershoots by at most
72.3 mV with nothing beside VOUT and 90.1 mV with 3.3 nF (rows undershoot and
undershoot_rail_3n3). A 10 uA to 0.5 mA step in eco, and back (stretch rows undershoot_eco
and overshoot_eco of the sign-off run, extracted core):

| Corner | Undershoot | Overshoot |
|---|---|---|
| tt | 176 mV | 168 mV |
| ss_cold | 140 mV | 138 mV |
| ff_hot | 200 mV | 191 mV |

The eco loop crosses over at 11 to 14 kHz at 10 uA, since its tail follows the load and
starts from 110 nA, so the step is limited by the loop's bandwidth and by slewing.

## Known limits

Every item on `signoff/pending`, with its figure:

| Item | Figure |
|---|---|
| MODE to eco 20 us after a full-mode start-up (mode_toggle_after_start) | up to 359 mV at ss_cold, because the start-up is still settling |
| MODE to eco 2 us after a 5 mA to 0.3 mA drop (mode_toggle_after_drop) | 48 to 53 mV; 33 to 71 mV over the crossings (schematic) |
| device rating (device_rating) | 180 to 332 mV above VIN for tens of nanoseconds at the bias sense node when EN rises (extracted core); on the schematic 358 to 476 mV over the crossings and 2.3 V at sf, -40 C, at the slew boost's stacked nodes when EN falls (crossings record) |
| nanosecond edge kicks (device_rating_edges, stretch) | 353 to 423 mV above VIN for under 10 ns |
| crossings | psrr_100k 17.3 dB at fs, 125 C, 1.98 V and psrr_dc_eco 47.7 dB at ff, -40 C, 1.98 V (crossings record, schematic) |
| psrr_1m (stretch) | 5.2 dB at ss_cold against 10 dB, extracted core |
| eco step (stretch) | 200 mV under and 191 mV over at ff_hot, extracted core, against the full-mode 150 mV |
| 4.7 nF beside VOUT (stretch) | 41.6 degrees in full at ff_hot |
| amplifier tail headroom | 32 to 37 mV above saturation at ss, -40 C, full, 5 mA, against the plan's 100 mV; the replica current's copy 21 mV into triode (schematic) |
| behavioural model | fits the amplifier at the row's load and has no term for the tail that follows the load; its long records describe the design before that change |
| sizing script | holds the rules of the fixed-tail design |
| design review | the changed plan has had no fresh review |

## Figures and their sources

Every figure above names its run. Transistor figures use the kit's devices with junction
areas on every MOSFET and estimated wire loads on the pass device; the core is simulated
from its extracted netlist with wiring capacitance in the sign-off run, and the pass
device, divider and output capacitor are schematic. Figures marked schematic come from
`make crossings` and `make mode-toggle`, which run the decks on the schematic at the
sign-off corners and the crossings. Model figures come from the model bench and from
`make records`, whose parameters are fitted from block simulations of the extracted core
and the schematic blocks at the same corner. Noise was not simulated.
