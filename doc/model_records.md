# Model records

These records run the behavioural model of weyreg (`model/weyreg.va`) through three uses that the
sign-off benches leave out: the rejection spectrum at each mode's least and greatest load, a duty-cycled
eco profile of several milliseconds, and a full-mode profile that follows the logic load's own current.
Each corner's model card is the one that `signoff sim signoff/weyreg.toml model` fits at that corner
from block simulations of the extracted core and of the schematic pass device, divider and output
capacitor. Every figure comes from the model with those cards, except in the columns marked transistors.
The records are outside CI; this page and its three figures are written by `model/records.py`.

## Benches

Each deck instantiates the model as `model/bench.py` does: `weyreg_drive` from bench/fixture.spice (VREF
behind 10 kOhm, EN and MODE through kit buffers on VIN), VIN through 1 Ohm, and the corner's header (kit
models, temperature, VIN of 1.80, 1.62 or 1.98 V) from the fit's run folder.

| Bench | Stimulus | Analysis |
|---|---|---|
| Rejection | 1 V AC on the supply; eco at 10, 100 and 500 uA, full at 50 uA and 5 mA, each a DC sink | `ac dec 20 10 100meg` |
| Eco profile | eco; the load wakes from 10 uA to 0.5 mA with 1 us edges and sleeps again, four times, and MODE goes to full and back at 0.5 mA before the last sleep; an event every 371.25 us from 250 us; a 30 mV, 100 kHz tone on VIN | `tran 20n 3962.5u` |
| Eco profile, quiet | the same without the tone | the same |
| Full profile | full; a 4 mA sink and the job bench's logic current, repeated; VIN as in the job bench, 20 mV at 25 MHz with 1 ns edges on a 30 mV, 100 kHz tone | `tran 0.5n 3.1u`, then `tran 0.5n 500u` |

Every deck starts its operating point at VOUT = 1.2 V (`.nodeset`): without it, gmin stepping at ff_hot
passes through a singular matrix, which the run counts as a failure.

## Run

| Item | Value |
|---|---|
| Command | `python3 model/records.py` |
| Date | 2026-12-25 19:00 UTC, 13 min in all, at most 3 runs at once |
| Source | model (`model/weyreg.va`) with parameters fitted from the extracted core at each corner |
| Tree | the project's checkout, with this commit's sources |
| signoff sim | `signoff sim signoff/weyreg.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/records/model` |
| signoff sim | `signoff sim signoff/weyreg.toml step --corner tt,ss_cold,ff_hot -j 2 --out build/records/step --at mode=0 --at ilow=10u --at ihigh=500u --at tedge=1u --at cload=0` |
| signoff sim | `signoff sim signoff/weyreg.toml job --corner tt -j 1 --out build/records/job --at mode=1 --at iload=4m` |

`python3 model/records.py`, after `make layout model logic`, runs the fits, the job bench at tt (full
mode, 4 mA) and the transistors' eco step bench at every corner through `signoff sim` into
build/records/, then the model's decks there, one thread each. It exits non-zero, and leaves this page
and its figures as they were, when any of these runs fails, a transient stops short or a figure does not
read back. The step bench's own exit is not taken, since under these conditions its 150 mV rows miss by
design; its raws are read instead.

## Rejection

PSRR, VIN to VOUT, in dB:

| Corner | Load | 10 Hz | 100 kHz | 1 MHz | Least |
|---|---|---|---|---|---|
| tt | eco, 10 uA | 69.4 | 4.8 | 14.9 | 3.9 at 0.158 MHz |
| tt | eco, 100 uA | 69.4 | 4.6 | 1.6 | 0.6 at 0.501 MHz |
| tt | eco, 500 uA | 69.3 | 4.6 | 0.0 | 0.0 at 1 MHz |
| tt | full, 50 uA | 65.6 | 27.8 | 13.1 | 11.8 at 2 MHz |
| tt | full, 5 mA | 64.5 | 27.9 | 10.7 | 0.3 at 20 MHz |
| ss_cold | eco, 10 uA | 67.7 | 5.0 | 14.2 | 4.7 at 0.141 MHz |
| ss_cold | eco, 100 uA | 67.7 | 3.4 | 1.6 | 0.7 at 0.447 MHz |
| ss_cold | eco, 500 uA | 67.5 | 3.4 | 0.0 | 0.0 at 0.891 MHz |
| ss_cold | full, 50 uA | 58.4 | 26.1 | 14.5 | 12.8 at 3.16 MHz |
| ss_cold | full, 5 mA | 57.1 | 26.1 | 8.6 | 0.3 at 17.8 MHz |
| ff_hot | eco, 10 uA | 64.8 | 4.6 | 14.5 | 2.2 at 0.2 MHz |
| ff_hot | eco, 100 uA | 64.7 | 5.7 | 1.3 | 0.3 at 0.562 MHz |
| ff_hot | eco, 500 uA | 64.5 | 5.8 | 0.0 | 0.0 at 1.12 MHz |
| ff_hot | full, 50 uA | 65.8 | 28.9 | 10.9 | 7.2 at 1.78 MHz |
| ff_hot | full, 5 mA | 64.9 | 29.0 | 12.4 | 0.3 at 20 MHz |

At the loads that the fit holds, the transistors' spectra come from the fit's own closed-loop run
(closed.raw, the same fixture and sweep). Cells give model / transistors in dB; the differences are
model minus transistors.

| Corner | Load | 10 Hz | 100 kHz | 1 MHz | Largest difference (dB) | Largest above 1 kHz (dB) |
|---|---|---|---|---|---|---|
| tt | eco, 100 uA | 69.4 / 69.4 | 4.6 / 4.7 | 1.6 / 1.7 | +0.65 at 1e+08 Hz | 0.65 |
| tt | full, 5 mA | 64.5 / 64.6 | 27.9 / 28.2 | 10.7 / 10.6 | -0.92 at 1e+08 Hz | 0.92 |
| ss_cold | eco, 100 uA | 67.7 / 67.7 | 3.4 / 3.6 | 1.6 / 1.5 | +1.76 at 1e+08 Hz | 1.76 |
| ss_cold | full, 5 mA | 57.1 / 57.3 | 26.1 / 26.4 | 8.6 / 8.5 | -1.23 at 1e+08 Hz | 1.23 |
| ff_hot | eco, 100 uA | 64.7 / 64.7 | 5.7 / 5.8 | 1.3 / 1.5 | -0.78 at 5.01e+07 Hz | 0.78 |
| ff_hot | full, 5 mA | 64.9 / 64.9 | 29.0 / 29.4 | 12.4 / 12.2 | -0.58 at 5.01e+04 Hz | 0.58 |

Above 1 kHz the model stays within 1.76 dB of the transistors at both loads and every corner. At 100 kHz
in full mode at 5 mA, the point that the model_psrr_100k row holds, the difference is -0.41 to -0.23 dB,
and at 10 Hz in eco at 100 uA +0.00 to +0.01 dB. The pass device's law is held to the transistors' gm
and gds at both points, which its drain-induced barrier lowering term makes possible; its gds against
the transistors' in the fit's own block sweep (blocks.raw, 10 Hz), cells giving transistors / law in uS:

| Corner | Eco point, 100 uA | Full point, 5 mA |
|---|---|---|
| tt | 49.4 / 49.4 | 1418.0 / 1418.0 |
| ss_cold | 59.4 / 59.5 | 1763.8 / 1763.9 |
| ff_hot | 42.8 / 42.8 | 1223.6 / 1223.6 |

The spectra at 10 and 500 uA in eco and at 50 uA in full have no transistor counterpart here.

![rejection spectra](model_spectra.png)

## Eco profile

Undershoot and overshoot are VOUT's lowest and highest between an event and the next, measured from
VOUT's mean over the tone period before the event, so they hold the tone's own ripple. Settling is the
time from the event until VOUT's mean over one tone period, centred, stays within 1 % of its mean over
the last tone period before the next event. Cells give undershoot / overshoot in mV, then settling in
us.

| Time (us) | Event | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 250 | load 10 uA to 0.5 mA | 145 / 14, 10.4 | 130 / 17, 12.6 | 150 / 11, 8.6 |
| 621 | load 0.5 mA to 10 uA | 59 / 155, 13.5 | 59 / 141, 16.5 | 34 / 166, 10.8 |
| 992 | load 10 uA to 0.5 mA | 163 / 16, 11.0 | 142 / 17, 13.3 | 168 / 15, 9.0 |
| 1364 | load 0.5 mA to 10 uA | 47 / 126, 12.7 | 45 / 110, 15.4 | 13 / 141, 9.4 |
| 1735 | load 10 uA to 0.5 mA | 205 / 14, 11.7 | 188 / 17, 14.2 | 200 / 11, 9.3 |
| 2106 | load 0.5 mA to 10 uA | 45 / 123, 15.3 | 42 / 112, 19.0 | 15 / 140, 8.6 |
| 2477 | load 10 uA to 0.5 mA | 186 / 14, 11.1 | 175 / 17, 13.5 | 180 / 11, 8.9 |
| 2849 | MODE to full at 0.5 mA | 2 / 4, 0.0 | 4 / 4, 0.0 | 0 / 6, 0.0 |
| 3220 | MODE to eco at 0.5 mA | 20 / 15, 0.0 | 23 / 18, 0.0 | 20 / 11, 0.0 |
| 3591 | load 0.5 mA to 10 uA | 59 / 155, 13.5 | 59 / 141, 16.5 | 34 / 166, 10.8 |

Repeats of an event differ only in the tone's phase at the event: the four wakes' undershoots spread
over 50 to 60 mV, depending on the corner. Mean VOUT (V) from the first event to the end, and the mean
(V) and peak-to-peak ripple (mV) over the half hold before an event in each state:

| Corner | Mean | eco, 10 uA | eco, 0.5 mA | full, 0.5 mA |
|---|---|---|---|---|
| tt | 1.2018 | 1.2033, 34.7 | 1.2000, 35.4 | 1.2025, 2.4 |
| ss_cold | 1.2009 | 1.2023, 34.0 | 1.1992, 41.1 | 1.2015, 2.9 |
| ff_hot | 1.2017 | 1.2037, 35.5 | 1.1990, 30.8 | 1.2042, 2.1 |

The quiet profile's first wake and sleep have the stimulus of the eco step bench (10 uA to 0.5 mA, 1 us
edges, no tone). Against that bench on the transistors (`signoff sim ... step` above, the same corners),
cells give model / transistors; settling is VOUT itself entering 1 % of its level, as the bench measures
it.

| Corner | Undershoot (mV) | Overshoot (mV) | Settling after the wake (us) |
|---|---|---|---|
| tt | 174 / 180 | 138 / 145 | 10.0 / 8.6 |
| ss_cold | 158 / 157 | 121 / 122 | 12.5 / 12.4 |
| ff_hot | 173 / 186 | 153 / 159 | 7.8 / 5.7 |

Model minus transistors: undershoot -12 to +1 mV, overshoot -6 to +0 mV, settling +0.1 to +2.1 us.

![eco profile](model_eco_profile.png)

## Full profile

The logic's current is i(vlogic) from the job bench at tt, binned at 0.1 ns with each bin's charge kept,
then thinned to the points that bend it by more than 0.5 uA. The model draws that current as it was from
0 to 3.1 us, then the stretch from 107 ns to the last whole clock period before 3.1 us over and over (a
PWL with r=) to 500 us. Both ends of the stretch lie 7 ns after a rising clock edge, where the logic is
quiet. Fed the job's own points, ngspice stops at 2 ps with timestep too small.

Over the overlap at tt, from reset's release (95 ns) to 3.1 us, with the same VIN:

| Quantity | Transistors | Model | Model - transistors |
|---|---|---|---|
| ripple, peak to peak (mV) | 21.6 | 22.3 | +0.7 |
| mean (V) | 1.2009 | 1.2009 | +0.0000 |
| lowest (V) | 1.1896 | 1.1892 | -0.0004 |
| highest (V) | 1.2112 | 1.2115 | +0.0003 |
| logic current, mean (uA) | 22.8 | 22.8 | +0.0 |

The model's VOUT differs from the transistors' by 0.28 mV RMS and at most 0.52 mV. Most of the ripple is
VIN's 25 MHz switching passed through: full mode at 5 mA rejects 0.4 to 0.5 dB at 25 MHz. The repeated
stretch draws 22.8 uA on average beside the 4 mA sink. The job bench runs at tt only, so ss_cold and
ff_hot below draw the tt logic current. From 100 to 500 us, 40 periods of the tone:

| Corner | Ripple, peak to peak (mV) | Mean (V) | Lowest (V) | Highest (V) |
|---|---|---|---|---|
| tt | 23.2 | 1.2003 | 1.1887 | 1.2119 |
| ss_cold | 23.6 | 1.1994 | 1.1876 | 1.2112 |
| ff_hot | 23.2 | 1.2013 | 1.1897 | 1.2129 |

![full profile](model_full_profile.png)

## Not run

The transistors' own eco and full profiles (milliseconds of the extracted core) are not run, nor the
transistors' spectra at the load extremes or the job bench at ss_cold and ff_hot. The model meets the
transistors only in the fit's closed-loop spectra, the eco step bench and the job bench's 3.1 us.
