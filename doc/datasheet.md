# weyreg datasheet

## Design

weyreg is a capless low-dropout regulator for SKY130 that makes a 1.2 V rail for on-die
logic from a 1.62 to 1.98 V input. The error amplifier is an nfet_01v8_lvt differential
pair, 80/4 um a side as two halves in a common-centroid quad, with a pfet_01v8 current
mirror of 24/1 um on VIN, so VG follows input ripple and the pass device's gate-source
voltage stays nearly constant. The second stage is the pass device itself, 800 um of
pfet_01v8 at 0.25 um. A Miller capacitor from VG to node X and a nulling resistor from X
to VOUT compensate the loop. The nulling resistor is 28 fingers of pfet_01v8_lvt 1/0.35
in triode in an n-well at VOUT, and its gate sits one matched 1/0.35 diode drop below
VOUT. That diode carries the current of a 1/1000 replica of the pass device plus a floor
of about 0.1 uA, so Rz follows 1/gm of the pass device and the zero stays near the output
pole from 10 uA to 5 mA. A self-biased beta multiplier with a start-up branch sets every
bias current, and a res_high_po divider with an 11 pF feed-forward MIM capacitor feeds
VOUT/2 back to the pair. The 200 pF output capacitor is on chip (cap_mim_m3_1).

MODE selects one of two ranges. Eco runs the amplifier on a 2 uA tail with 23.8 pF of
Miller capacitance, each half with its own nulling resistor. Full adds a 38 uA leg to the
tail, which turns on over about a microsecond, and turns the eco half's nulling resistor
off with its gate at VIN. The eco half then stays on VG with its free plate held at VOUT
through a long lvt pmos, so it carries almost no signal and reconnecting it shares no
charge. The core (bias, amplifier and compensation network) is drawn; the pass device,
the divider and the output capacitor are schematic blocks with estimated wire loads.

![drawn core](layout.png)

The drawn core is 335.8 by 114.9 um (`python3 layout/core.py`, `signoff run
signoff/weyreg_core.toml`: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, LVS match, 2.6 pF of extracted wiring capacitance).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input, shared with switching digital |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail, 10 uA to 0.5 mA in eco, 50 uA to 5 mA in full |
| VREF | input | 0.6 V | reference, gate load only |
| EN | input | VSS or VIN | high enables; low turns off the bias, pulls VG to VIN and draws leakage only |
| MODE | input | VSS or VIN | low selects eco, high selects full |

EN and MODE are CMOS inputs referred to VIN and drive the internal switches through
inverters.

## Performance

Worst figure over tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot
(1.98 V, 125 C, passives low), from `signoff run signoff/weyreg.toml` in the clean-clone
CI run on this commit's circuit, with the core extracted and the pass device, divider and output
capacitor on the schematic. Rows at one corner are those that the specification states
at the typical corner. The rows after model_psrr_100k are the project's own.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| psrr_dc_eco | at least 50 dB | 62.6 dB | ff_hot | met |
| psrr_dc_full | at least 50 dB | 57.3 dB | ss_cold | met |
| psrr_100k | at least 20 dB | 26.4 dB | ss_cold | met on the extracted core |
| psrr_1m (stretch) | at least 10 dB | 8.49 dB | ss_cold | missed |
| pm_eco | at least 45 deg | 68.4 deg | ff_hot | met |
| pm_full | at least 45 deg | 61.1 deg | ff_hot | met |
| startup_eco | at most 100 us | 43.2 us | ss_cold | met |
| startup_full | at most 100 us | 12.8 us | ss_cold | met |
| bias_startup | at most 100 us | 0 us | tt | met |
| vout_accuracy_eco | at most 2.5 % | 0.377 % | tt | met |
| vout_accuracy_full | at most 2.5 % | 0.583 % | ff_hot | met |
| vout_mismatch_eco | at most 2.5 % | 0.805 % | tt | met |
| vout_mismatch_full | at most 2.5 % | 0.952 % | tt | met |
| function_typical | at most 2.5 % | 0.928 % | tt | met |
| function_eco | at most 2.5 % | 1.16 % | ff_hot | met |
| function_full | at most 2.5 % | 1.03 % | ss_cold | met |
| function_logic_eco | at most 0 | 0 | tt | met |
| function_logic_full | at most 0 | 0 | tt | met |
| undershoot | at most 150 mV | 19.8 mV | ff_hot | met |
| dropout | at most 300 mV | 190 mV | ss_cold | met |
| iq_eco | at most 24 uA | 5.72 uA | tt | met |
| iq_full | at most 120 uA | 38.1 uA | tt | met |
| iq_eco_stretch (stretch) | at most 12 uA | 5.72 uA | tt | met |
| model_psrr_100k | at most 3 dB | | | not built |
| pm_eco_rail_3n3 | at least 45 deg | 30.8 deg | ff_hot | missed, with 3.3 nF beside VOUT; listed |
| pm_full_rail_3n3 | at least 45 deg | 29.8 deg | ff_hot | missed, with 3.3 nF beside VOUT; listed |
| mode_toggle | at most 30 mV | 20.5 mV | ff_hot | met |
| vout_no_reference_eco | at most 100 mV | 2.87 mV | ff_hot | met |
| vout_no_reference_full | at most 100 mV | 18.5 mV | ff_hot | met |
| pm_eco_rail_0n3 | at least 45 deg | 54.3 deg | ff_hot | met |
| pm_full_rail_0n3 | at least 45 deg | 51.5 deg | tt | met |
| startup_eco_rail_0n3 | at most 100 us | 43.2 us | ss_cold | met |
| startup_full_rail_0n3 | at most 100 us | 12.8 us | ss_cold | met |
| undershoot_rail_0n3 | at most 150 mV | 23.2 mV | ff_hot | met |
| undershoot_eco (stretch) | at most 150 mV | 186 mV | ff_hot | missed |
| overshoot_eco (stretch) | at most 150 mV | 159 mV | ff_hot | missed |

PSRR at DC in eco is 66.5 dB at tt, 63.0 dB at ss_cold and 62.6 dB at ff_hot, and in full
64.6, 57.3 and 64.9 dB, each the worst over its mode's load range. The drawn core alone
(`signoff run signoff/weyreg_core.toml`, extracted) has an amplifier gain from FB to VG
of 40.6 to 43.0 dB in eco and 43.8 to 44.4 dB in full over the three corners, with the
pass device's gate as its load.

## Normal operation

In eco the regulator draws 5.7 uA of quiescent current at the least load, divider
included, and its loop holds at least 68.4 degrees of margin. In full it draws
38.1 uA and holds at least 61.1 degrees. Start-up from EN takes 12.8 us or less in
full mode and 43.2 us or less in eco, where a slew-boost pull-down on VG moves the Miller
charge while the mirror's diode side is starved; the pull-down is gated by VREF. These
figures come from the sign-off run of the table, with the core extracted.

![PSRR](psrr.png)

![Loop gain](loop.png)

![Start-up](startup.png)

![MODE toggle](toggle.png)

The plots are made by `doc/plots.py` from the raw files of the tt runs of
`signoff run signoff/weyreg.toml`, with the core extracted.

## Integration notes

**Capacitance beside VOUT.** The loop holds at least 45 degrees with up to 0.3 nF of
rail capacitance beside VOUT at every corner and crossing (rows pm_eco_rail_0n3 and
pm_full_rail_0n3, and doc/crossings.md on the schematic, at least 48.2 degrees). With
0.5 nF the margin falls to 43.7 degrees and with 1 nF to 38.0 degrees at ff, 125 C,
1.62 V (crossings configuration, schematic), so more than 0.3 nF is not supported. A
large logic load needs rail capacitance of its own, about I/(f dV): switching 5 mA at
50 MHz with a 30 mV dip per edge takes 3.3 nF, which this release does not support.
The whole-circuit bench runs 28 flops of sky130_fd_sc_hd logic at 50 MHz from the rail
beside a current sink for the rest of the load, and the rail stays within 1.16 % of
1.2 V with no logic error at any corner (rows function_eco and function_full).

**EN and MODE.** Both are CMOS inputs referred to VIN, not to VOUT. MODE may be switched
under load in either direction: at 0.3 mA, with the load visiting 50 uA in eco and 5 mA
in full between the toggles, VOUT stays within 20.5 mV of its level (row mode_toggle).
After a start-up from EN in full mode, keep full mode for at least 100 us before the
first switch to eco: the eco half's free plate settles through megaohms after the start-up,
and a switch 20 us after EN dips VOUT by 0.28 to 0.70 V, 50 us after EN by up to 0.45 V
at -40 C (doc/mode_toggle.md, schematic). Start-up in eco has no such wait.

**Start-up overshoot.** The highest VOUT after EN rises, at the least and greatest load
(startup bench of the sign-off run, extracted core):

| Corner | Eco | Full |
|---|---|---|
| tt | 1.204 V | 1.204 V |
| ss_cold | 1.203 V | 1.203 V |
| ff_hot | 1.204 V | 1.207 V |

**Reference absent.** With EN high and VREF held at VSS the rail stays under 19 mV at
every corner (rows vout_no_reference_eco and vout_no_reference_full), because the slew
boost's pull-down needs VREF on its series gate.

**Load steps in eco.** A 10 uA to 0.5 mA step with a 1 us edge in eco, and back
(stretch rows undershoot_eco and overshoot_eco of the sign-off run, extracted core):

| Corner | Undershoot | Overshoot |
|---|---|---|
| tt | 180 mV | 145 mV |
| ss_cold | 157 mV | 122 mV |
| ff_hot | 186 mV | 159 mV |

The eco loop crosses over at 78 to 167 kHz on a 2 uA tail (loop bench of the sign-off
run, extracted core), so the step is limited by the loop's bandwidth and by slewing; at the crossings the undershoot reaches 200 mV and the
overshoot 175 mV (doc/crossings.md, schematic). Full mode's 0.5 to 5 mA step undershoots
by at most 19.8 mV.

## Known limits

Every row still on `signoff/pending`, with its figure:

| Item | Figure |
|---|---|
| model_psrr_100k, the model and its circuit fault | not built |
| pm_eco_rail_3n3, pm_full_rail_3n3 | 30.8 and 29.8 degrees at ff_hot (eco and full), extracted core, with 3.3 nF beside VOUT |
| 1 nF beside VOUT | 38.0 degrees (schematic, ff at 125 C, 1.62 V); 0.3 nF is stated |
| MODE to eco within 100 us of a full-mode start-up | up to 0.70 V of dip at 20 us |
| psrr_1m (stretch) | 8.5 dB at ss_cold against 10 dB, extracted core |
| eco step (stretch) | 186 mV under and 159 mV over at ff_hot, extracted core, against the full-mode 150 mV |
| amplifier tail headroom | 53 mV at ss, -40 C, full, 5 mA, 13 mV above saturation, against the plan's 100 mV |

## Figures and their sources

Every figure in this datasheet comes from transistor simulation with the kit's devices,
junction areas on every MOSFET and estimated wire loads on the pass device. The core
(bias, amplifier and compensation network) is drawn and simulated from its extracted
netlist with wiring capacitance in the sign-off run (`signoff run signoff/weyreg.toml`);
the pass device, divider and output capacitor are schematic. Figures marked schematic
come from `make crossings` and `make mode-toggle`, which run the decks on the schematic
at the sign-off corners and the crossings. No figure comes from the behavioural model,
which is not built. Noise was not simulated.
