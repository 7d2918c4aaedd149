# weyreg

weyreg is a capless low-dropout regulator IP for SKY130. It makes a 1.2 V rail for
on-die logic from a 1.62 to 1.98 V input that is shared with switching digital, and
it needs no external capacitor; the logic beside it may bring 0 to 3.3 nF of its own. The
loop is a Miller-compensated two-stage amplifier whose second stage is the PMOS pass
device. The nulling resistor in series with the Miller capacitor is a triode PMOS whose
gate sits one diode drop below VOUT, and that diode carries a copy of the pass current
taken from a replica that is one of the pass device's own 160 fingers. The same copy
feeds the amplifier's tail, so the loop's crossover falls with the output pole gm/C as the
load falls, which keeps the margin with nanofarads beside VOUT (design note on the
load-following tail). MODE selects eco (10 uA to 0.5 mA at about 7.5 uA of quiescent
current) or full (50 uA to 5 mA at about 8.6 uA, the amplifier's current then growing with
the load) by switching the fixed part of the tail, the share of the load's copy and the
Miller capacitor: in full mode the eco part of the capacitor stays on VG but its own
nulling resistor is off, so it carries no signal and switching shares no charge. These
figures come from the sign-off run below, with the core extracted.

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

The table gives the worst figure of each row over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 125 C), printed by `python3 doc/results.py --worst`
from the values of `signoff run signoff/weyreg.toml` in the clean-clone run of `.ci/run`
on commit 5c22860 (2026-12-26, 20:50 to 21:22 UTC: 31 min 27 s on 8 cores for the whole of
CI). Source "extracted core" means
transistors with the core (bias, amplifier, compensation network) simulated from its
extracted netlist and the pass device, divider and output capacitor on the schematic;
"model" means the behavioural model with its parameters fitted from block simulations at
the same corner. The rows after model_psrr_100k are the project's own; stretch rows gate
nothing. The two rows at ss_cold at 1.98 V keep ss_cold's process, passives and temperature
with VIN at the top of its range. The verdict of that run is SIGNOFF OPEN: the row that misses (device_rating) is
on `signoff/pending` with its figure, and all four planted faults are caught. `signoff run
signoff/weyreg_core.toml` (drawn core: zero DRC errors in both decks, LVS match, gain
rows, layout fault caught) ends SIGNOFF PASS. The datasheet gives the minimum, typical and
maximum of each row; the Crossings and MODE toggle records in doc/ hold runs outside CI on
the schematic of the design before the fast boost, and the model records document
describes the design before the tail followed the load.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| psrr_dc_eco | at least 50 dB | 54 dB | ff_hot | extracted core | met |
| psrr_dc_full | at least 50 dB | 58.7 dB | ss_cold | extracted core | met |
| psrr_100k | at least 20 dB | 22.4 dB | ss_cold | extracted core | met |
| psrr_1m | at least 10 dB | 5.11 dB | ss_cold | extracted core | missed (stretch) |
| pm_eco | at least 45 deg | 91.3 deg | ff_hot | extracted core | met |
| pm_full | at least 45 deg | 87 deg | ff_hot | extracted core | met |
| startup_eco | at most 100 us | 26.2 us | ss_cold | extracted core | met |
| startup_full | at most 100 us | 22.6 us | ss_cold | extracted core | met |
| bias_startup | at most 100 us | 7.67 us | ff_hot | extracted core | met |
| vout_accuracy_eco | at most 2.5 % | 1.38 % | ff_hot | extracted core | met |
| vout_accuracy_full | at most 2.5 % | 0.621 % | ff_hot | extracted core | met |
| vout_mismatch_eco | at most 2.5 % | 1.5 % | tt | extracted core | met |
| vout_mismatch_full | at most 2.5 % | 0.787 % | tt | extracted core | met |
| function_typical | at most 2.5 % | 1.71 % | tt | extracted core | met |
| function_eco | at most 2.5 % | 1.83 % | ss_cold | extracted core | met |
| function_full | at most 2.5 % | 1.76 % | ss_cold | extracted core | met |
| function_logic_eco | at most 0  | 0  | tt | extracted core | met |
| function_logic_full | at most 0  | 0  | tt | extracted core | met |
| undershoot | at most 150 mV | 63 mV | ff_hot | extracted core | met |
| dropout | at most 300 mV | 200 mV | ss_cold | extracted core | met |
| iq_eco | at most 24 uA | 7.49 uA | tt | extracted core | met |
| iq_full | at most 120 uA | 8.61 uA | tt | extracted core | met |
| iq_eco_stretch | at most 12 uA | 7.49 uA | tt | extracted core | met (stretch) |
| model_psrr_100k | at most 3 dB | 0.368 dB | ff_hot | model against the extracted core | met |
| pm_eco_rail_3n3 | at least 45 deg | 54.7 deg | ff_hot | extracted core | met |
| pm_full_rail_3n3 | at least 45 deg | 47.6 deg | ff_hot | extracted core | met |
| mode_toggle | at most 30 mV | 3.51 mV | ss_cold | extracted core | met |
| vout_no_reference_eco | at most 100 mV | 20.1 mV | ff_hot | extracted core | met |
| vout_no_reference_full | at most 100 mV | 44.2 mV | ff_hot | extracted core | met |
| pm_eco_rail_0n3 | at least 45 deg | 85 deg | ff_hot | extracted core | met |
| pm_full_rail_0n3 | at least 45 deg | 81 deg | ff_hot | extracted core | met |
| startup_eco_rail_0n3 | at most 100 us | 25.6 us | ss_cold | extracted core | met |
| startup_full_rail_0n3 | at most 100 us | 22.7 us | ss_cold | extracted core | met |
| undershoot_rail_0n3 | at most 150 mV | 66.2 mV | ff_hot | extracted core | met |
| undershoot_eco | at most 150 mV | 81 mV | ff_hot | extracted core | met (stretch) |
| overshoot_eco | at most 150 mV | 105 mV | ss_cold | extracted core | met (stretch) |
| psrr_100k_model | at least 20 dB | 22.1 dB | ss_cold | model | met |
| pm_eco_mismatch | at least 45 deg | 53 deg | ff_hot | extracted core | met |
| pm_full_mismatch | at least 45 deg | 46 deg | ff_hot | extracted core | met |
| startup_eco_rail_3n3 | at most 100 us | 18.8 us | ff_hot | extracted core | met |
| startup_full_rail_3n3 | at most 100 us | 21.3 us | ss_cold | extracted core | met |
| undershoot_rail_3n3 | at most 150 mV | 63.7 mV | ff_hot | extracted core | met |
| pm_eco_rail_4n7 | at least 45 deg | 49.6 deg | ff_hot | extracted core | met (stretch) |
| pm_full_rail_4n7 | at least 45 deg | 41.2 deg | ff_hot | extracted core | missed (stretch) |
| mode_toggle_after_start | at most 30 mV | 0.00108 mV | ff_hot | extracted core | met |
| mode_toggle_after_start_settle | at most 100 us | 19.9 us | ss_cold | extracted core | met |
| mode_toggle_after_drop | at most 30 mV | 21.4 mV | ff_hot | extracted core | met |
| bias_startup_fast_eco | at most 100 us | 21.8 us | ss_cold | extracted core | met |
| bias_startup_fast_full | at most 100 us | 31.6 us | ss_cold | extracted core | met |
| device_rating | at most 100 mV | 297 mV | ss_cold | extracted core | missed |
| device_rating_edges | at most 100 mV | 370 mV | ss_cold | extracted core | missed (stretch) |
| vout_after_drop | at most 2.5 % | 0.47 % | ff_hot | extracted core | met |
| vout_after_drop_mismatch | at most 2.5 % | 0.455 % | tt | extracted core | met |
| psrr_dc_eco_ss_1v98 | at least 50 dB | 58.8 dB | ss_cold at 1.98 V | extracted core | met |
| psrr_dc_full_ss_1v98 | at least 50 dB | 66.9 dB | ss_cold at 1.98 V | extracted core | met |

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic load from its SystemVerilog, the core's GDS (`make layout`) and the behavioural model (`make model`), then runs the whole circuit (the job bench) at the typical corner |
| `make model` | builds model/weyreg.va with OpenVAF into build/model/weyreg.osdi |
| `make layout` | draws the core into build/layout/weyreg_core.gds with `layout/core.py` (devices from Magic's generators) |
| `make test` | builds the logic load, the core's GDS and the model, runs the logic load's reset tests in Icarus and pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sizing` | gm/ID sweeps of the kit's devices, then each drawn device's size from its rule against the netlist (non-zero exit where they differ), Rz and the compensation zero at each mode's least and greatest load, and the headroom at ss_cold, from operating points of the schematic at tt, ss_cold and ff_hot; the start-up copy's rule also reads each process at 1.98 V and -40 and 125 C |
| `make crossings` | every bench but job and model at the corners and the crossings of `crossings/weyreg_crossings.toml` on the schematic, ff at 60 and 85 C included, outside CI; writes doc/crossings.md with its misses marked, and fails if a row misses |
| `make records` | the model's long records outside CI: fits at every corner, rejection spectra, a duty-cycled eco profile and a full-mode profile that follows the logic load's current; writes doc/model_records.md |
| `python3 doc/results.py` | the rows of the last `signoff run signoff/weyreg.toml` as minimum, typical and maximum over the corners (`--worst` for the table above) |
| `python3 doc/plots.py` | the datasheet's curves from the raw files of the last sign-off run |
| `make mode-toggle` | the MODE toggle bench at the same corners, with the first toggle at 20, 50, 100 and 200 us, EN rising at 5 us; writes doc/mode_toggle.md |

`.ci/run` installs the Python packages and any missing Debian package, then runs
`make test`.

## Tools

ngspice 45, OpenVAF (the model), Yosys, Icarus Verilog, Magic, netgen and KLayout (the core's DRC, LVS and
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
| bench/ | one ngspice deck a bench; bench/logic/ holds the logic load, synthesised by Yosys and mapped from its JSON netlist onto the kit's cells with an estimated wire and junction capacitance on every net |
| model/ | the Verilog-A model, the model bench that fits its parameters from block simulations (fit.py, bench.py) and the long records that run on it |
| layout/ | the gdstk script of the core: parts.py (kit devices and wiring), bias.py, amplifier.py, compensation.py, core.py |
| crossings/ | the configuration of the corners and crossings run outside CI, and the script that writes its results into doc/ |
| meas/ | measurement scripts that read raw files and print figures |
| signoff/ | weyreg.limits.toml (locked), weyreg.toml, weyreg_core.toml (the drawn core, kind analog), pending |
| tests/ | pytest tests; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | datasheet, design review, design notes, crossings, MODE toggle and model records, plots (made by doc/plots.py, doc/layout_plot.py and model/records.py), results tables (doc/results.py) |
