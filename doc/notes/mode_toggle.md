# MODE toggle under load

## Failure

At 0.3 mA, switching from full to eco dipped VOUT by 104 mV at ss, -40 C, 1.62 V and by
136 mV at sf, -40 C, 1.62 V, and switching from eco to full overshot by 72 mV at tt and
109 mV at ff, 125 C (toggle bench on the schematic, `signoff sim crossings/weyreg_crossings.toml toggle`
at the first commit of this change). Two causes showed.

The eco part of the Miller capacitor was parked at VG in full mode through a lone
pfet_01v8 with its gate at VSS. At heavy load VG sits below that device's threshold, so
the plate kept whatever the operating point left on it, and reconnecting it shared that
error with VG.

The mode leg switched the tail from 2 to 40 uA in a few nanoseconds. The tail node fell by
about 0.13 V, and the pair's gate capacitance coupled that step onto FB and VREF. VREF
recovers through its 10 kOhm source in about 20 ns, FB through the divider's 150 kOhm
in about 100 ns, so for that time FB sat 60 mV below VREF and the amplifier pulled VG down
by 80 mV (toggle bench at ff_hot with the tail, FB, VREF and VG saved).

## Fix

The eco part now stays on VG in both modes. In full mode its own nulling resistor is
turned off with its gate at VIN, so the free plate floats and carries no signal; its
only DC path is the resistor's drain junction to the VOUT well, which holds it at VOUT,
where it sits in eco. A transmission gate in place of the lone parking pmos fixed the
dip too, but it loaded the full-mode loop through the parked capacitor and cost 4 dB of
PSRR at 100 kHz. The leg's switch moved under the leg, so the leg's drain stays on the
tail in eco, and its gate is driven slowly through a long inverter into a gate
capacitor. The feed-forward capacitor grew from 0.8 to about 11 pF, so FB follows VOUT
above about 50 kHz and the kick no longer unbalances the pair. The worst excursion is now
20.5 mV at ff_hot on the extracted core (row mode_toggle of the sign-off run) and at most
19.8 mV over the crossings (crossings record, schematic). A review of the changed plan
then found that a start-up in full mode leaves the floating plate far from VOUT; a long
lvt pmos now holds it at VOUT through megaohms in full mode, and a switch to eco must wait
100 us after such a start-up (MODE toggle record).

The 100 us wait is gone: a transmission gate now ties the plate to VOUT for about 50 us
after EN (note on the start window), so a switch during that time shares no charge. A
switch 20 us after EN still moves VOUT when the start-up itself has not settled (row
mode_toggle_after_start, on signoff/pending). With the tail that follows the load the
MODE leg carries 0.5 uA, and the toggles of row mode_toggle move VOUT by 2.1 mV or less
(sign-off run, extracted core).

## Switches inside other transients

A switch that falls inside another transient is judged by what it adds. Measured from
VOUT's level at the edge, a switch during a start-up counted the start-up's own ramp (359 mV
at ss_cold in the sign-off run).

A switch to eco 20 us after EN is judged as a start-up (toggle_start bench). EN rises at
5 us in full mode with 50 uA of resistive load, a sink brings the load to 0.3 mA from 12 us,
and MODE falls 20 us after EN. VOUT must stay within 2.5 % of 1.2 V from 100 us after EN
on, the limit of row startup_full (row mode_toggle_after_start_settle), and rise at most
30 mV above the level that it settles at (row mode_toggle_after_start).

A switch to eco 2 us after the load drops from 5 mA to 0.3 mA in 1 us is judged against a
copy that does not switch (toggle_drop bench). Two copies of the IP run in one deck, each
fed from the same supply through its own 1 Ohm, with EN high from the operating point and
the same load. MODE of one copy falls 2 us after the drop ends, and the other copy stays in
full. Row mode_toggle_after_drop is the largest change in the difference of their outputs
after the edge. The measurement fails if the copies differ by more than 1 mV before the
edge, or if the difference still moves by more than 1 mV over the last 10 us of the 60 us
record. The toggle bench no longer carries the drop and ends 20 us after its last toggle.

The switch after the drop first missed, and the difference showed that the drop's recovery
was not the cause: the switched copy rose 49 to 54 mV above the held one within 100 ns of
the edge (toggle_drop bench at tt, ss_cold and ff_hot, extracted core). A run of the two
copies at tt with the compensation nodes saved showed why. In full mode the eco part of
the Miller capacitor floats on VG, and the drop lifts VG by 0.23 V and the floating plate
with it. The long pmos that holds the plate at VOUT returns it with a time constant of
about 7 us, so 2 us after the drop the plate sits 122 mV above VOUT, and the eco nulling
resistor that the switch turns on shares that charge with VOUT at once. At ff_hot the
switch added 31.4 mV when it came 5 us after the drop and 14.5 mV after 10 us.

The eco nulling resistor's gate switch is now slow: a 0.42/15 pmos and a 0.42/10 nmos
into a 3.2 pF gate capacitor (pfet 40/10 in eight fingers on VIN), so the eco resistor
turns on over a few microseconds and the plate's charge reaches VOUT through a falling
resistance while the loop follows. A 0.42/20 nmos stalled the ss, -40 C transient, and the
0.42/20 pmos card is invalid at ss. On the schematic the switch after the drop then moved
VOUT by 16 to 21 mV at tt, ss_cold and ff_hot, against 45 to 50 mV before (toggle_drop
bench). The design review's fresh pass found that the gate capacitor's charge lands on
rz_gate for about half a microsecond at 10 uA (design review, row 36).

The figures below come from the sign-off run of the datasheet, core extracted. The held
copy's overshoot is the drop's own, which the difference leaves out.

| Row or figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| mode_toggle_after_start | at most 30 mV | 0.000 mV | 0.001 mV | 0.002 mV | met |
| mode_toggle_after_start_settle | at most 100 us | 15.0 us | 19.6 us | 11.5 us | met |
| mode_toggle_after_drop | at most 30 mV | 15.2 mV | 19.0 mV | 21.8 mV | met |
| held copy's overshoot after the drop | | 77.2 mV | 93.1 mV | 75.4 mV | |
| mode_toggle | at most 30 mV | 2.56 mV | 2.87 mV | 2.16 mV | met |

At ss_cold the toggle_start bench takes about 20 s and the toggle_drop bench about 35 s.
