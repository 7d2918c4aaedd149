# Eco plate during a full-mode start-up

## Failure

In full mode the eco half of the Miller capacitor stays on VG with its free plate,
x_switched, held at VOUT through a 0.42/8 lvt pmos of megaohms. At EN, VG falls by about a
volt before VOUT rises, and the plate followed it: -1.14 V at tt and -1.27 V at ss, -40 C
(5 mA), still -0.85 V 20 us later, so the eco Rz (gate at VIN) saw up to 2.9 V across
its oxide. With the load-following tail the same charge also slowed the start-up: the
holder's current flowed into VG through the plate, and a 0.3 uA tail took up to 150 us
to work it off (startup bench, ss_cold, full, 10 uA, schematic, VOUT at 1.17 V after
150 us).

## Fix

A transmission gate (nfet_01v8 1/0.15 and pfet_01v8_lvt 1/0.35, since VOUT reaches 1.2 V)
ties x_switched to VOUT while late_b is high. late_b sits at VIN while EN is low and falls
on a 0.42/8 bias copy of about 14 nA into a 0.4 pF gate once EN rises, so the window lasts
26 to 42 us over the corners. During the window the eco half is a plain Miller capacitor from VG to VOUT,
and its charge moves with VOUT; the slew boost moves it along with the rest of the Miller
charge. When the window closes the plate is at VOUT, so the switch shares no charge.
A boost-gated hold was tried first. It did not start until the boost did, 15 us after EN,
because boost_sense took that long to fall on its 2.3 nA sink, and by then the plate was at
-0.55 V. boost_sense is now held low while EN is low (0.42/4, long so that its edge does
not couple the boost gate below VSS).

## Result

Through the rating bench's sequence x_switched stays between -0.012 and 1.39 V at every
corner (rating bench at tt, ss_cold and ff_hot, extracted core), against -1.27 V before.
Full-mode start-up settles in 16.6 us at ff_hot, 24.4 us at tt and 36.7 us at ss_cold
(row startup_full of the sign-off run, extracted core). The rest of the time is the feed-forward capacitor's charge
settling through the divider after the boost releases, with about 3.5 us of time constant.
A switch to eco 20 us after EN is row mode_toggle_after_start.
