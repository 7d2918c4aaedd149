# Device rating at EN and MODE edges

## Check

The rating bench (bench/rating.sp) powers the IP up with VIN ramping from 0 in 10 us and
EN and MODE following it, drops EN at 100 us, raises it at 150 us in full mode, switches
to eco 20 us later and back at 250 us, and drops EN again at 300 us, once at 0.5 mA and
once at 5 mA. It writes every node. The measurement reads every kit transistor's
terminals from the run's own netlist, the extracted core included, and reports the
largest gate-source, gate-drain, gate-body, drain-body or source-body voltage above the
corner's VIN, at any instant (overstress_mv) and held for 10 ns or longer
(overstress_held_mv). The corner's VIN is the highest VIN of the record. Against VIN
during the ramp, every gate on VREF would count while VIN is still below 0.6 V.

## Failures

| Case | Cause | Fix | Result |
|---|---|---|---|
| eco plate x_switched at -1.14 V (tt) to -1.27 V (ss_cold) through a full-mode start-up, eco Rz oxide at 2.9 V | VG falls by a volt at EN while a megaohm holder ties the plate to VOUT | start window that ties the plate to VOUT for about 50 us from EN (note on the start window) | x_switched within -0.012 to 1.39 V at every corner |
| bias start-up pull-up nodes at -6.7 V and +2.6 V at EN edges | three 0.42/8 pmos in series; the two inner nodes floated while EN was low, and EN's edges kicked them | one 0.42/20 device (24 um falls in a bin with an invalid model card) | held excess from 9.9 V down to 161 to 326 mV |
| boost gate at -0.57 V at EN falling | the 0.42/0.15 reset of boost_sense switched fast and coupled through the long inverter | reset 0.42/4 | that kick below the held figure |

## Attempts on what remains

| Attempt | Change | Held excess | At any instant |
|---|---|---|---|
| 1 | one 0.42/20 start-up pull-up, gate on enb | 161 to 326 mV (bias sense node, 50 ns after EN rises) | 353 to 416 mV |
| 2 | boost_sense reset 0.42/4 (with attempt 1) | same rows: 161 to 326 mV | 353 to 416 mV |
| 3 | the pull-up's gate on a slow copy of enb through a 0.42/8 inverter | 231 to 250 mV (the slow inverter's own output) | 341 to 535 mV |

Figures are from `signoff sim signoff/weyreg.toml rating` at tt, ss_cold and ff_hot
(extracted core). The third attempt moved the kick to the slow inverter and was taken back.
What remains is the channel charge of the long pull-up, drawn from the bias sense node
when EN switches its gate in about 100 ps. Smaller, sub-10 ns kicks come from the kit
buffer's EN and MODE edges coupling through gate overlap onto the enable and mode
inverters' outputs (0.2 to 0.3 V beyond the rails). On the schematic the crossings
give 358 to 476 mV held, and 2.3 V at sf, -40 C, 1.62 V, where the slew boost's stacked
nodes between VG and VSS float once EN falls and VG is pulled to VIN (crossings record);
that case was found after the three attempts and has had none. Rows device_rating (held)
and device_rating_edges (any instant, stretch) stay on signoff/pending with the figures of
the sign-off run.

## With the fast boost

The fast boost replaced the slew boost and its stacked sense sinks, where the crossings
had found 2.3 V at sf, -40 C; the crossings have not been run on the fast boost. The
sign-off run of the datasheet gives 181 to 331 mV held and 353 to 417 mV at any instant,
both still at the bias start-up's sense node (rows device_rating and device_rating_edges,
extracted core). The eco plate stays between -0.096 and 1.40 V. The review's fresh pass
found a case that the bench does not run: a reference that arrives after the start window
has closed (design review, row 29).
