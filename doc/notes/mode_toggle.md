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
