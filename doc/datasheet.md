# weyreg datasheet

## Design

weyreg is a capless low-dropout regulator for SKY130 that makes a 1.2 V rail for on-die
logic from a 1.62 to 1.98 V input. The error amplifier is an nfet_01v8_lvt differential
pair with a pfet_01v8 current-mirror load on VIN, so VG follows input ripple and the
pass device's gate-source voltage stays nearly constant. The second stage is the pass
device itself, 800 um of pfet_01v8 at 0.25 um. A Miller capacitor from VG to node X and a
nulling resistor from X to VOUT compensate the loop. The nulling resistor is a
pfet_01v8_lvt in triode in its own n-well at VOUT, and its gate sits one matched diode
drop below VOUT. That diode carries the current of a 1/1000 replica of the pass device,
so Rz follows 1/gm of the pass device and the zero stays near the output pole from
10 uA to 5 mA. A self-biased beta multiplier with a start-up branch sets every bias
current, and a res_high_po divider with a feed-forward MIM capacitor feeds VOUT/2 back
to the pair. The 200 pF output capacitor is on chip (cap_mim_m3_1).

MODE selects one of two ranges. Eco runs the amplifier on a 2 uA tail with 23.8 pF of
Miller capacitance, each half with its own nulling resistor. Full adds 38 uA of tail
current and leaves 11.9 pF in circuit, which raises the loop bandwidth for rejection at
100 kHz. While the eco half is out of circuit its free plate is held at VG, so
reconnecting it shares no charge.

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

Worst figure over tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), from `signoff run signoff/weyreg.toml` on the schematic. Rows at one corner are those that the specification states at the typical corner.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| psrr_dc_eco | at least 50 dB | 59.6 dB | ss_cold | met |
| psrr_dc_full | at least 50 dB | 55.8 dB | ss_cold | met |
| psrr_100k | at least 20 dB | 25.9 dB | ss_cold | met on the schematic; the row asks for the extracted core, which is not drawn |
| psrr_1m (stretch) | at least 10 dB | 7.26 dB | ss_cold | missed |
| pm_eco | at least 45 deg | 64.8 deg | ff_hot | met |
| pm_full | at least 45 deg | 57.3 deg | ff_hot | met |
| startup_eco | at most 100 us | 20.6 us | ss_cold | met |
| startup_full | at most 100 us | 2.34 us | ss_cold | met |
| bias_startup | at most 100 us | 0 us | every corner | met (settled before the ramp ends) |
| vout_accuracy_eco | at most 2.5 % | 0.859 % | ff_hot, 125 C | met |
| vout_accuracy_full | at most 2.5 % | 1.37 % | ff_hot, 125 C | met |
| vout_mismatch_eco | at most 2.5 % | 1.51 % | tt, 125 C, 30 samples | met |
| vout_mismatch_full | at most 2.5 % | 1.68 % | tt, 125 C, 30 samples | met |
| function_typical | at most 2.5 % | 1.08 % | tt | met |
| function_eco | at most 2.5 % | 1.34 % | tt | met |
| function_full | at most 2.5 % | 1.27 % | ff_hot | met |
| function_logic_eco | 0 cycles | 0 | every corner | met |
| function_logic_full | 0 cycles | 0 | every corner | met |
| undershoot | at most 150 mV | 24.4 mV | ff_hot | met |
| dropout | at most 300 mV | 178 mV | ss_cold, -40 C | met |
| iq_eco | at most 24 uA | 5.59 uA | tt | met |
| iq_full | at most 120 uA | 41.5 uA | tt | met |
| iq_eco_stretch (stretch) | at most 12 uA | 5.59 uA | tt | met |
| model_psrr_100k | at most 3 dB | | | not built |
| pm_eco_rail_3n3 | at least 45 deg | 24.0 deg | ff_hot | missed, with 3.3 nF beside VOUT |
| pm_full_rail_3n3 | at least 45 deg | 30.5 deg | ff_hot | missed, with 3.3 nF beside VOUT |

## Normal operation

In eco the regulator draws 5.6 uA of quiescent current at the least load, divider
included, and its loop crosses over at 65 to 110 kHz with at least 64.8 degrees of margin. In
full it draws 41.5 uA and crosses over at 1.5 to 3.5 MHz with at least 57.3 degrees. Start-up from EN takes a
few microseconds in full mode. In eco a slew-boost pull-down on VG, which conducts
only while the mirror's diode side carries under a quarter of its share, moves the
Miller charge, and the output settles in 9 us at tt and 21 us at ss_cold. These figures come from the
same sign-off run as the table, on the schematic.

![PSRR](psrr.png)

![Loop gain](loop.png)

![Start-up](startup.png)

The plots are made by `doc/plots.py` from the raw files of the tt runs of
`signoff run signoff/weyreg.toml`, on the schematic.

## Load capacitance and logic loads

The loop is compensated for the 200 pF on chip. Capacitance beside VOUT lowers the output
pole. With 0.5 nF added the phase margin at tt is 60.6 degrees in eco and 61.3 degrees
in full, and with 1 nF it is 49.2 and 51.0 degrees (`signoff sim signoff/weyreg.toml
loop --corner tt --at cload=...`, schematic; other corners not run). With 3.3 nF it
falls to 33 and 36 degrees, under the 45 degrees required, so added capacitance must
stay under 0.5 nF until the compensation is sized over a wider range.

A large logic load needs rail capacitance of its own, about I/(f dV): switching 5 mA at
50 MHz with a 30 mV dip per edge takes 3.3 nF, which this release does not support. The
whole-circuit bench runs 28 flops of sky130_fd_sc_hd logic at 50 MHz from the rail
(about 22 uA) beside a current sink for the rest of the load, and the rail stays
within 1.4 % of 1.2 V with no logic error.

## Figures and their sources

Every figure above comes from the schematic, with the kit's devices, junction areas on
every MOSFET and estimated wire loads on the pass device. No layout is drawn yet and no
figure comes from an extracted netlist or from the behavioural model, which is not
built. The PSRR at 100 kHz row asks for the extracted core and is met on the schematic
only. Noise was not simulated.
