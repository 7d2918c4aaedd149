# weyreg

weyreg is a capless low-dropout regulator IP for SKY130. It makes a 1.2 V rail for
on-die logic from a 1.62 to 1.98 V input that is shared with switching digital, and
it needs no external capacitor. The loop is a Miller-compensated two-stage amplifier
whose second stage is the PMOS pass device. The nulling resistor in series with the
Miller capacitor is a triode PMOS whose gate sits one diode drop below VOUT, and that
diode carries a copy of the pass current taken from a 1/1000 replica of the pass
device. Rz therefore follows 1/gm of the pass device over the load range, and the
compensation zero stays in the left half-plane near the output pole. MODE selects eco
(10 uA to 0.5 mA at about 6 uA of quiescent current) or full (50 uA to 5 mA at about
40 uA) by switching the amplifier's tail current and the Miller capacitor: in full mode
the eco part of the capacitor stays on VG but its own nulling resistor is off, so it
carries no signal and switching shares no charge. These figures come from the sign-off
run below, with the core extracted.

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

The core (error amplifier, bias and compensation network) is `weyreg_core`, drawn by
`layout/core.py` and simulated after extraction in every bench; the pass device, the
divider and the output capacitor are separate blocks on the schematic, each one
subcircuit in `ip/`. The datasheet is `doc/datasheet.md`.

![drawn core](doc/layout.png)

## Results

The figures below are the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C) and ff_hot (1.98 V, 125 C), copied from `spec/table.md` of `signoff run
signoff/weyreg.toml` in the clean-clone run of `.ci/run` on this commit's circuit (15 min
16 s on 8 cores for the whole of CI; the longest bench run is job at ss_cold, full, 351 s).
The core (bias, amplifier, compensation network) is simulated from its extracted netlist
in every row; the pass device, the divider and the output capacitor are schematic. No
figure comes from the behavioural model, which is not built. The rows after
model_psrr_100k are the project's own. The verdict of that run is SIGNOFF OPEN, with
every open item on `signoff/pending`; `signoff run signoff/weyreg_core.toml` (drawn
core: zero DRC errors in both decks, LVS match, gain row, layout fault caught) ends
SIGNOFF PASS. The crossings and the MODE toggle records are in doc/crossings.md and
doc/mode_toggle.md, on the schematic.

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

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic load from its SystemVerilog and the core's GDS (`make layout`), then runs the whole circuit (the job bench) at the typical corner |
| `make layout` | draws the core into build/layout/weyreg_core.gds with `layout/core.py` (devices from Magic's generators) |
| `make test` | builds the logic load and the core's GDS, runs the logic load's reset tests in Icarus and pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sizing` | gm/ID sweeps of the kit's devices and the sizing tables of every block |
| `make crossings` | every bench but job at the corners and the crossings of `crossings/weyreg_crossings.toml` on the schematic, outside CI; writes doc/crossings.md |
| `make mode-toggle` | the MODE toggle bench at the same corners, with the first toggle 20, 50, 100 and 200 us after EN; writes doc/mode_toggle.md |

`.ci/run` installs the Python packages and any missing Debian package, then runs
`make test`.

## Tools

ngspice 45, Yosys, Icarus Verilog, Magic, netgen and KLayout (the core's DRC, LVS and
extraction, through `signoff`), the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy, scipy, pytest, gdstk, matplotlib and pygmid, and `signoff`, which runs every
bench at every corner and holds each figure to the specification. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on `signoff/pending`, the list of what is unmet or not built yet.

pygmid serves the gm/ID lookup in `sizing/gmid.py`. It reads only MATLAB files or a
pickled dictionary with L, VGS, VDS and VSB axes, so the swept tables are turned into
that dictionary when loaded, and range checks are added because pygmid extrapolates
with a warning.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file: weyreg, weyreg_core, weyreg_ea, weyreg_bias, weyreg_comp, weyreg_pass, weyreg_div, weyreg_cout (the last typed out by `ip/make_cout.py`) |
| sizing/ | ngspice gm/ID sweeps of the kit's devices, the sizing of each block and the operating-point tables |
| bench/ | one ngspice deck a bench; bench/logic/ holds the logic load |
| layout/ | the gdstk script of the core: parts.py (kit devices and wiring), bias.py, amplifier.py, compensation.py, core.py |
| crossings/ | the configuration of the corners and crossings run outside CI, and the script that writes its results into doc/ |
| meas/ | measurement scripts that read raw files and print figures |
| signoff/ | weyreg.limits.toml (locked), weyreg.toml, weyreg_core.toml (the drawn core, kind analog), pending |
| tests/ | pytest tests; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | datasheet, design review, design notes, crossings and MODE toggle records, plots (made by doc/plots.py and doc/layout_plot.py) |
