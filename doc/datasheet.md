# weyreg datasheet

## Description

weyreg is a capless low-dropout regulator for SKY130 that makes a 1.2 V rail for on-die
logic from a 1.62 to 1.98 V input shared with switching digital. It needs no capacitor
outside the IP: 200 pF of MIM capacitance sits on VOUT. MODE selects eco, for 10 uA to
0.5 mA at 5.7 uA of quiescent current, or full, for 50 uA to 5 mA at 38 uA, where the
rail rejects 26 dB or more of input ripple at 100 kHz (sign-off run of the table below,
core extracted).

The loop is a Miller-compensated two-stage amplifier whose second stage is the pass
device. The error amplifier is an nfet_01v8_lvt differential pair, 80/4 um a side as two
halves in a common-centroid quad, with a pfet_01v8 current mirror of 24/1 um on VIN, so
VG follows input ripple and the pass device's gate-source voltage stays nearly constant.
The pass device is 800 um of pfet_01v8 at 0.25 um. A Miller capacitor from VG to node X
and a nulling resistor from X to VOUT compensate the loop. The nulling resistor is 28
fingers of pfet_01v8_lvt 1/0.35 in triode in an n-well at VOUT, and its gate sits one
matched diode drop below VOUT. That diode carries the current of a 1/1000 replica of the
pass device plus a floor of about 0.1 uA, so Rz follows 1/gm of the pass device over the
load range. A self-biased beta multiplier with a start-up branch sets every bias current,
and a res_high_po divider with an 11 pF feed-forward MIM capacitor feeds VOUT/2 back to
the pair.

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

Eco runs the amplifier on a 2 uA tail with 23.8 pF of Miller capacitance, each half with
its own nulling resistor. Full adds a 38 uA leg to the tail, which turns on over about a
microsecond, and turns the eco half's nulling resistor off with its gate at VIN. The eco
half then stays on VG with its free plate held at VOUT through a long lvt pmos, so it
carries almost no signal and reconnecting it shares no charge.

The core (bias, amplifier and compensation network) is drawn; the pass device, the
divider and the output capacitor are schematic blocks with estimated wire loads. The drawn
core is 335.8 by 114.9 um, 38,591 um² (`signoff run signoff/weyreg_core.toml`: zero DRC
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
| capacitance beside VOUT, outside the IP | at most 0.3 nF | at most 0.3 nF |
| VREF | 0.6 V, simulated behind 10 kOhm and 0.5 pF | the same |
| EN and MODE high | above VIN/2, at VIN | the same |

## Electrical characteristics

Min, Typ and Max are taken over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
passives high) and ff_hot (1.98 V, 125 C, passives low); Typ is tt, and where a row
sweeps load, line, temperature or mismatch at a corner, each column holds the worst of
that sweep. Rows at one corner are those that the specification states at the typical
corner. The table is printed by `python3 doc/results.py` from the values of the sign-off
run `signoff run signoff/weyreg.toml` in the clean-clone run of `.ci/run` on this commit
(2026-12-25, 19:26 to 19:44 UTC). Source "extracted core" means transistors with the
core simulated from its extracted netlist with wiring capacitance and the pass device,
divider and output capacitor on the schematic; "model" means the behavioural model with
its parameters fitted at the corner. Rows from pm_eco_rail_3n3 on are the project's own;
stretch rows gate nothing.

| Row | Min | Typ | Max | Limit | Unit | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|---|
| psrr_dc_eco | 62.6 | 66.5 | 66.5 | at least 50 | dB | ff_hot | extracted core | met |
| psrr_dc_full | 57.3 | 64.6 | 64.9 | at least 50 | dB | ss_cold | extracted core | met |
| psrr_100k | 26.4 | 28.2 | 29.4 | at least 20 | dB | ss_cold | extracted core | met |
| psrr_1m | 8.49 | 10.6 | 12.2 | at least 10 | dB | ss_cold | extracted core | missed (stretch) |
| pm_eco | 68.4 | 78.4 | 93.2 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full | 61.1 | 63.9 | 63.9 | at least 45 | deg | ff_hot | extracted core | met |
| startup_eco | 13.6 | 21.3 | 43.2 | at most 100 | us | ss_cold | extracted core | met |
| startup_full | 8.25 | 10.3 | 12.8 | at most 100 | us | ss_cold | extracted core | met |
| bias_startup | 0 | 0 | 0 | at most 100 | us | tt | extracted core | met |
| vout_accuracy_eco | 0.216 | 0.377 | 0.377 | at most 2.5 | % | tt | extracted core | met |
| vout_accuracy_full | 0.252 | 0.535 | 0.583 | at most 2.5 | % | ff_hot | extracted core | met |
| vout_mismatch_eco | 0.126 | 0.805 | 0.805 | at most 2.5 | % | tt | extracted core | met |
| vout_mismatch_full | 0.157 | 0.952 | 0.952 | at most 2.5 | % | tt | extracted core | met |
| function_typical | 0.933 | 0.933 | 0.933 | at most 2.5 | % | tt | extracted core | met |
| function_eco | 1.08 | 1.08 | 1.18 | at most 2.5 | % | ff_hot | extracted core | met |
| function_full | 0.933 | 0.933 | 1.03 | at most 2.5 | % | ss_cold | extracted core | met |
| function_logic_eco | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| function_logic_full | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met |
| undershoot | 18.7 | 18.7 | 19.8 | at most 150 | mV | ff_hot | extracted core | met |
| dropout | 106 | 176 | 190 | at most 300 | mV | ss_cold | extracted core | met |
| iq_eco | 5.72 | 5.72 | 5.72 | at most 24 | uA | tt | extracted core | met |
| iq_full | 38.1 | 38.1 | 38.1 | at most 120 | uA | tt | extracted core | met |
| iq_eco_stretch | 5.72 | 5.72 | 5.72 | at most 12 | uA | tt | extracted core | met (stretch) |
| model_psrr_100k | 0.232 | 0.296 | 0.412 | at most 3 | dB | ff_hot | model against the extracted core | met |
| pm_eco_rail_3n3 | 30.8 | 34.4 | 41.9 | at least 45 | deg | ff_hot | extracted core | missed |
| pm_full_rail_3n3 | 29.8 | 31.3 | 38.6 | at least 45 | deg | ff_hot | extracted core | missed |
| mode_toggle | 7.68 | 12.8 | 20.5 | at most 30 | mV | ff_hot | extracted core | met |
| vout_no_reference_eco | 0.0727 | 0.102 | 2.87 | at most 100 | mV | ff_hot | extracted core | met |
| vout_no_reference_full | 0.0485 | 0.142 | 18.5 | at most 100 | mV | ff_hot | extracted core | met |
| pm_eco_rail_0n3 | 54.3 | 62.7 | 76.5 | at least 45 | deg | ff_hot | extracted core | met |
| pm_full_rail_0n3 | 51.5 | 51.5 | 65 | at least 45 | deg | tt | extracted core | met |
| startup_eco_rail_0n3 | 13.6 | 21.4 | 43.2 | at most 100 | us | ss_cold | extracted core | met |
| startup_full_rail_0n3 | 8.26 | 10.3 | 12.8 | at most 100 | us | ss_cold | extracted core | met |
| undershoot_rail_0n3 | 20.8 | 21.4 | 23.2 | at most 150 | mV | ff_hot | extracted core | met |
| undershoot_eco | 157 | 180 | 186 | at most 150 | mV | ff_hot | extracted core | missed (stretch) |
| overshoot_eco | 122 | 145 | 159 | at most 150 | mV | ff_hot | extracted core | missed (stretch) |
| psrr_100k_model | 26.1 | 27.9 | 29 | at least 20 | dB | ss_cold | model | met |

The drawn core alone (`signoff run signoff/weyreg_core.toml`, same CI run, extracted) has an
amplifier gain from FB to VG of 40.6 to 43.0 dB in eco and 43.8 to 44.4 dB in full over
the three corners, with the pass device's gate as its load (rows core_gain_eco and
core_gain_full, at least 40 dB). The loop crosses over at 78 to 167 kHz in eco and 1.9 to
4.6 MHz in full over the load range and the corners (loop bench of the sign-off run,
extracted core).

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

Raise EN with MODE set: the rail settles within 2.5 % of 1.2 V in 12.8 us or less in full
and 43.2 us or less in eco, where a slew-boost pull-down on VG moves the Miller charge
while the mirror's diode side is starved. In eco the regulator draws 5.7 uA at the least
load, divider included, and holds at least 68.4 degrees of phase margin; in full it draws
38.1 uA and holds at least 61.1 degrees. The rail rejects 26.4 dB or more of input
ripple at 100 kHz in full at 5 mA; eco trades that away for current, and gives 3.6 to
5.8 dB at 100 kHz at 100 uA (model bench of the sign-off run, transistors).

## Behavioural model

`model/weyreg.va` is a Verilog-A view with the IP's pins, built by `make model` with
OpenVAF into build/model/weyreg.osdi and loaded in ngspice by `pre_osdi`. It holds the
amplifier's transconductance, output conductance, mirror pole and VG's tracking of VIN in
each mode; the pass device's current law from weak to strong inversion with its
capacitances; the Miller capacitors with nulling resistors that follow 1/gm of the pass
device; the divider with its feed-forward capacitor; and the output capacitor. It is
continuous-time and has no noise. Its parameters are fitted at each corner from block
simulations of the transistors by the model bench (`signoff sim signoff/weyreg.toml model
--corner tt`), which writes them as a `.model` card.

Model against transistors, PSRR in dB, full mode at 5 mA and eco at 100 uA:

| Corner | Full, 100 kHz | Full, DC | Full, 1 MHz | Eco, 100 kHz | Eco, DC |
|---|---|---|---|---|---|
| tt | 27.90 / 28.19 | 64.50 / 64.63 | 10.70 / 10.57 | 4.56 / 4.69 | 69.42 / 69.41 |
| ss_cold | 26.13 / 26.37 | 57.13 / 57.32 | 8.59 / 8.49 | 3.44 / 3.56 | 67.67 / 67.67 |
| ff_hot | 29.04 / 29.45 | 64.91 / 64.91 | 12.36 / 12.22 | 5.66 / 5.80 | 64.67 / 64.67 |

These are the model bench's figures in the sign-off run of the table above (transistors
with the core extracted).

The long records on the model (`make records`, 2026-12-25 19:00 UTC, model with the
parameters fitted at each corner, in the model records document) extend this to both
modes' load ranges and to time. Over 10 Hz to 100 MHz the model stays within 1.76 dB of
the transistors at both fitted loads and every corner above 1 kHz, and within 0.01 dB at
10 Hz. The least load in full (50 uA) rejects 26.1 dB or more at 100 kHz; eco passes most
of a 100 kHz tone at any load (3.4 to 5.8 dB). In a duty-cycled eco profile with the
30 mV, 100 kHz tone on VIN, a wake from 10 uA to 0.5 mA dips VOUT by 130 to 205 mV,
depending on the tone's phase, and a MODE switch to full and back at 0.5 mA moves it by
23 mV or less. Fed the logic load's own current from the job bench in full mode, the
model's VOUT follows the transistors' within 0.52 mV over the 3.1 us that both cover,
with 22.3 mV of ripple against 21.6 mV, most of it VIN's 25 MHz switching passed through.

![model rejection spectra](model_spectra.png)

![model eco profile](model_eco_profile.png)

![model full profile](model_full_profile.png)

## Integration notes

**Capacitance beside VOUT.** The loop holds at least 45 degrees with up to 0.3 nF of
rail capacitance beside VOUT at every corner and crossing (rows pm_eco_rail_0n3 and
pm_full_rail_0n3, and the crossings record on the schematic, at least 48.2 degrees). With
0.5 nF the margin falls to 43.7 degrees and with 1 nF to 38.0 degrees at ff, 125 C,
1.62 V (crossings configuration, schematic), so more than 0.3 nF is not supported. A
large logic load needs rail capacitance of its own, about I/(f dV): switching 5 mA at
50 MHz with a 30 mV dip per edge takes 3.3 nF, which this release does not support.
The whole-circuit bench runs 28 flops of sky130_fd_sc_hd logic at 50 MHz from the rail,
each net with an estimated wire and junction capacitance, beside a current sink for the
rest of the load; the logic draws 21.5 to 24.2 uA on average and the rail stays within
1.18 % of 1.2 V with no logic error at any corner (rows function_eco and function_full).

**EN and MODE.** Both are CMOS inputs referred to VIN, not to VOUT: drive them from the
VIN domain, low at VSS and high at VIN. MODE may be switched under load in either
direction: at 0.3 mA, with the load visiting 50 uA in eco and 5 mA in full between the
toggles, VOUT stays within 20.5 mV of its level (row mode_toggle). After a start-up from
EN in full mode, keep full mode for at least 100 us before the first switch to eco: the
eco half's free plate settles through megaohms after the start-up, and a switch 20 us
after EN dips VOUT by 0.28 to 0.70 V, 50 us after EN by up to 0.45 V at -40 C (MODE
toggle record, schematic). Start-up in eco has no such wait.

**Start-up overshoot.** The highest VOUT after EN rises, at the least and greatest load
(startup bench of the sign-off run, extracted core):

| Corner | Eco | Full |
|---|---|---|
| tt | 1.204 V | 1.204 V |
| ss_cold | 1.203 V | 1.203 V |
| ff_hot | 1.204 V | 1.207 V |

**Reference absent.** With EN high and VREF held at VSS the rail stays under 19 mV at
every corner (rows vout_no_reference_eco and vout_no_reference_full), because the slew
boost's pull-down needs VREF on its series gate. Logic on the rail sees no supply until
VREF is present.

**Load steps in eco.** A 10 uA to 0.5 mA step with a 1 us edge in eco, and back
(stretch rows undershoot_eco and overshoot_eco of the sign-off run, extracted core):

| Corner | Undershoot | Overshoot |
|---|---|---|
| tt | 180 mV | 145 mV |
| ss_cold | 157 mV | 122 mV |
| ff_hot | 186 mV | 159 mV |

The eco loop crosses over at 78 to 167 kHz on a 2 uA tail, so the step is limited by the
loop's bandwidth and by slewing; at the crossings the undershoot reaches 200 mV and the
overshoot 175 mV (crossings record, schematic). Full mode's 0.5 to 5 mA step undershoots
by at most 19.8 mV.

## Known limits

Every item on `signoff/pending`, with its figure:

| Item | Figure |
|---|---|
| pm_eco_rail_3n3, pm_full_rail_3n3 | 30.8 and 29.8 degrees at ff_hot (eco and full), extracted core, with 3.3 nF beside VOUT; three recorded attempts in the design note on capacitance beside VOUT |
| 1 nF beside VOUT | 38.0 degrees (schematic, ff at 125 C, 1.62 V); 0.3 nF is stated |
| MODE to eco within 100 us of a full-mode start-up | up to 0.70 V of dip at 20 us (schematic) |
| psrr_1m (stretch) | 8.49 dB at ss_cold against 10 dB, extracted core |
| eco step (stretch) | 186 mV under and 159 mV over at ff_hot, extracted core, against the full-mode 150 mV |
| amplifier tail headroom | 53 mV at ss, -40 C, full, 5 mA, 13 mV above saturation, against the plan's 100 mV |
| replica headroom | 71 mV above saturation at ss, -40 C, full, 5 mA, against the plan's 100 mV (schematic) |
| replica ratio | the replica carries 1.3 to 3.5 times its 1/1000 share of the pass current (schematic), so Rz runs below 1/gm of the pass device; every phase-margin row is met |

## Figures and their sources

Every figure above names its run. Transistor figures use the kit's devices with junction
areas on every MOSFET and estimated wire loads on the pass device; the core is simulated
from its extracted netlist with wiring capacitance in the sign-off run, and the pass
device, divider and output capacitor are schematic. Figures marked schematic come from
`make crossings` and `make mode-toggle`, which run the decks on the schematic at the
sign-off corners and the crossings. Model figures come from the model bench and from
`make records`, whose parameters are fitted from block simulations of the extracted core
and the schematic blocks at the same corner. Noise was not simulated.
