Design review
=============

The plan was reviewed before any circuit was designed, by passes that had only the
specification and the plan and worked concrete cases by hand. A second set of cases came
from a later reading of the plan (rows 10 to 17), from a review of the landed circuit
just off its corners, which ran the project's decks and short decks of its own. The
changed plan that answered those cases (the eco Miller part left floating in full mode
and held at VOUT, the slowed mode leg, the larger feed-forward capacitor, the boost
gated by VREF, the nulling resistor in fingers with a floor current) was reviewed again
by a pass that had only the specification and the changed plan, worked its cases by
hand and with single-device runs of the kit, and ran no project circuit (rows 18 to 23).
A review of the landed design with the core drawn ran the project's decks, and short
decks of its own, on the extracted core; its measurements are rows 24 to 28. The changed
plan that answers them and the eco load step (an amplifier tail that follows the load, a
start window for the eco plate, a sink on VG, a fast boost in both directions in place
of the slew boost, and a slow switch on the eco nulling resistor's gate) was reviewed by
a fresh pass that had only the specification and the changed plan. It worked its cases
by hand and with few-device runs of the kit, with stated stand-ins (an ideal ramp on VG,
a fixed bias) where the plan leaves a node to the rest of the loop, and ran no project
circuit; its findings are rows 29 to 37; rows 38 and 39 come from the sign-off run of
this change. The plan it read gave both comparators half a bias unit and 2/1 inputs; the
drawn design has four bias units on the pull-down's comparator, two on the pull-up's and
4/2 inputs (rows 31, 38 and 40). Row 40 comes from the drop bench that was added with its
fix. The table keeps each finding, the fix taken and the run that covers it now.
"Sign-off run" means ``signoff run signoff/weyreg.toml`` at tt, ss_cold and ff_hot with
the core extracted; figures are in the spec table of that run. "Crossings" means
``make crossings`` on the schematic, recorded in the Crossings record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - 1
     - A PMOS nulling resistor copying the pass device's VSG from VG needs its gate
       below VSS at most loads, so Cc leaves the loop.
     - blocks stability rows
     - The plan's fix (an nfet_01v8_lvt Rz from X to VG, gate one diode VGS above VG)
       failed in simulation too, see the nulling-resistor note. Rz is now a
       pfet_01v8_lvt in triode between VOUT and X, in its own n-well at VOUT, with its
       gate one lvt diode VSG below VOUT. No node needs to leave the rails. At ff_hot,
       full, 50 uA the gate sits 31 mV above VOUT, lifted by the leakage of the eco
       resistor's gate switch (see the nulling-resistor note).
     - loop bench, seven loads, every corner, prints the VSG of the tracking diode.
       Covered by the sign-off run: pm_eco at least 68.4 and pm_full at least 61.1
       degrees, both at ff_hot.
   * - 2
     - A pass device sized at 125 C alone has too little overdrive at ss, -40 C, and
       the loop gain falls where VG reaches the amplifier's floor.
     - blocks dropout
     - Sized at ss for both ends. The plan's pfet_01v8_lvt leaks about 70 uA at ff,
       125 C with VGS at 0 at the width that carries 5 mA, and 300 uA at the plan's
       1000 um, above the 10 uA least load, so the pass device is pfet_01v8 at 0.25 um,
       800 um wide, which leaks 3.3 nA there (pass row of ``make sizing``; see the
       pass-device note).
     - dropout row at -40, 27 and 125 C on every corner; accuracy rows at ff_hot with
       10 uA. Covered by the sign-off run: dropout at most 190.5 mV (ss_cold, -40 C).
   * - 3
     - The wide input pair loads FB, and the 150 kOhm divider source puts a pole
       inside the full-mode crossover; injecting at the FB gate hides it.
     - blocks pm_full
     - Injection between VOUT and the divider top; a feed-forward MIM across the upper
       half, six 30 um plates of about 11 pF since the MODE toggle fix (row 12), which
       puts its corner with the upper half near 50 kHz.
     - tests/test_loop.py (known RC at the break); loop bench at every corner with the
       core extracted, rows pm_eco and pm_full of the sign-off run. Covered.
   * - 4
     - Logic cannot draw the whole load in CI time, and a large logic load needs
       nanofarads of rail capacitance.
     - blocks function rows, CI time
     - 28 flops of logic (the count that ``make logic`` prints) beside a current sink
       for iload; 3 us of activity after reset; the bench prints the mean load
       current.
     - job bench at every corner. The rail capacitance that a large logic load needs is
       case 10 below.
   * - 5
     - Ideal current sinks in start-up benches pull VOUT below VSS while the pass
       device is off.
     - blocks start-up rows
     - Resistive loads of 1.2 V/iload in startup and powerup.
     - both benches print vout_min_v; tests/test_step.py holds a record below
       -0.3 V that must fail. Covered.
   * - 6
     - Rz times gm of the pass device is the width ratio over n, and a replica drain
       far from VOUT miscounts the current.
     - costs margin
     - A cascode with its gate at VREF sets the replica drain a VSG above VREF, not at
       VOUT: 47 to 547 mV below it, or up to 103 mV above at ss_cold, which moves the
       replica current by -3 to +22% against a drain at VOUT. The larger miscount is
       the replica's width: one 0.8 um finger carries 1.3 to 3.5 times its 1/1000 share
       even with its drain at VOUT, so it runs 1.2 to 4.2 times its share (165 nA, 3.2
       times, at ff_hot, full, 50 uA). The ratio and Rz were set from the simulated
       phase margin with both in place.
     - Rz table of ``make sizing`` (Rz times gm, zero-to-pole ratio, drain from VOUT,
       schematic); a lone replica and a lone pass finger at the same node voltages
       (ngspice) for the width; loop bench at every corner, core extracted. The margin
       holds; the miscount stands.
   * - 7
     - Eco start-up must slew about 2.2 V on Cc from the eco tail.
     - costs margin
     - Slew-boost pull-down on VG that conducts once the mirror's diode side carries
       under a quarter of its share. A strong pull-down overshot VOUT to 1.4 V, so it
       is a weak 0.42/1 um device (see the slew-boost note).
     - startup bench at both loads and every corner, printing t_slew_us. Covered:
       43.2 us at ss_cold in eco in the sign-off run.
   * - 8
     - Reconnecting the switched part of Cc with a stale plate voltage kicks VOUT.
     - costs margin
     - The switched part now stays on VG in both modes. In full mode its own Rz is off
       and a long lvt pmos (0.42/8) holds its free plate at VOUT, where it sits in eco
       (rows 12 and 18).
     - toggle bench: row mode_toggle of the sign-off run, at most 20.5 mV (ff_hot);
       ``make mode-toggle`` over the crossings. Fixed from 100 us after a full-mode
       start-up; the earlier toggle is listed (row 18).
   * - 9
     - Budget lines miscounted (random error, pass gain, PSRR at ss_cold, PSRR at
       1 MHz).
     - cosmetic
     - Budgets corrected in the plan.
     - psrr and accuracy rows as locked. Covered.
   * - 10
     - With the nanofarads of rail capacitance that the datasheet advises for a large
       logic load, the output pole falls and the margin is about 26 degrees.
     - blocks stability with such a load
     - Holds: with 3.3 nF beside the rail the margin falls to 34.4 degrees (eco) and
       31.3 degrees (full) at tt, and to 30.8 and 29.8 degrees at ff_hot (sign-off
       run, core extracted). Not fixed. The datasheet states at most 0.3 nF beside
       VOUT (row 13).
     - loop bench with cload = 3.3n, rows pm_eco_rail_3n3 and pm_full_rail_3n3 of the
       project's own configuration. Fixed later by the load-following tail (row 24).
   * - 11
     - At sf, -40 C, 1.62 V, full mode, 50 uA, PSRR at DC is 46.9 dB; at fs, 125 C,
       1.98 V the full-mode margin is 48.3 degrees; at ss, -40 C with the passives low
       PSRR at DC is 53.2 dB.
     - blocks psrr_dc_full at a skew
     - The pair's two halves ran at 0.21 and 0.52 V of VDS, and their unequal output
       conductances reached VG through the mirror. The pair is 80/4 a side and the
       mirror 24/1, so the imbalance changes sign over load. The margin at 125 C and
       light load came from the nulling resistor's tracking, fixed by writing Rz as the
       fingers that are drawn, with a floor current on the tracking diode.
       See the notes on PSRR at the skewed corners and on the nulling resistor in
       fingers.
     - psrr and loop benches in the crossings: PSRR at DC in full mode at least
       52.2 dB (sf, -40 C), full-mode margin at least 57.3 degrees. Fixed.
   * - 12
     - MODE toggled at 0.3 mA: full to eco dips VOUT by 104 mV (ss, -40 C) and 137 mV
       (sf, -40 C); eco to full overshoots by 66 mV (tt) and 99 mV (ff, 125 C).
     - blocks the toggle band of 30 mV
     - The parking pmos could not conduct below its threshold, and the tail's step
       coupled onto FB and VREF unequally. The eco part now stays on VG and its own Rz
       is turned off in full mode, the mode leg's switch sits under the leg with a slow
       enable, and the feed-forward capacitor is about 11 pF. See the MODE toggle note.
     - ``make mode-toggle`` (the MODE toggle record) and row mode_toggle of the
       sign-off run, at most 20.5 mV (ff_hot). Fixed.
   * - 13
     - With 0.5 nF beside VOUT the margin is 40.4 degrees (eco) and 39.6 degrees (full)
       at ff_hot and 35.3 degrees (full) at fs, 125 C; the datasheet allowed 0.5 nF
       from tt alone.
     - blocks stability with such a load
     - Cc, Rz and the feed-forward capacitor sized again; 1 nF was not reached. The
       datasheet states 0.3 nF, at which every corner and crossing holds 45 degrees.
       See the note on capacitance beside VOUT, with three recorded attempts.
     - rows pm_eco_rail_0n3, pm_full_rail_0n3, startup_eco_rail_0n3,
       startup_full_rail_0n3 and undershoot_rail_0n3 of the sign-off run (margin at
       least 51.5 degrees); loop bench in the crossings with ``--at cload=0.3n`` (at
       least 48.2 degrees). 0.5 and 1 nF reached 43.7 and 38.0 degrees (crossings);
       fixed later for 0 to 3.3 nF by the load-following tail (row 24).
   * - 14
     - With EN high and VREF at VSS the rail sits at 0.46 to 0.88 V: the slew boost
       pulls VG down once both inputs are off.
     - costs a safe state at power-up
     - An lvt nmos with its gate at VREF in series with the pull-down. See the note on
       the rail with the reference absent.
     - noref bench, rows vout_no_reference_eco and vout_no_reference_full of the
       sign-off run: at most 18.5 mV (ff_hot, full). Fixed.
   * - 15
     - A 10 uA to 0.5 mA step in eco with a 1 us edge undershoots by 149 to 206 mV and
       overshoots by 120 to 188 mV; no row names it.
     - costs margin (duty-cycled use)
     - Printed at every corner and stated in the datasheet. The eco loop crosses over
       at 78 to 167 kHz on a 2 uA tail (loop bench, sign-off run), so the step is
       slew- and bandwidth-limited; the repairs above moved it little.
     - step bench at eco's range, stretch rows undershoot_eco and overshoot_eco of the
       sign-off run, with the full-mode limit as the project's target: 185.6 mV under
       and 159.0 mV over at ff_hot. Listed.
   * - 16
     - EN rising in eco at ff_hot overshoots to 1.28 V, and the start-up bench did not
       print the highest VOUT.
     - cosmetic
     - The start-up and power-up benches print vout_max_v; the datasheet states it per
       corner.
     - startup bench in the sign-off run: at most 1.207 V (ff_hot, full). Fixed.
   * - 17
     - Cc was one 77 by 77 um cap_mim_m3_1, while the kit's MIM cell stops at 30 by
       30 um.
     - blocks LVS of the drawn core
     - Every MIM in the schematic is written as plates the kit's cell can draw: 29 um
       plates for Cc, which the core's layout draws, and 30 um plates for the
       feed-forward capacitor and Cout, blocks that are on the schematic only.
     - LVS of the drawn core in the sign-off run and in ``signoff run
       signoff/weyreg_core.toml``: the circuits match. Fixed for Cc; no LVS checks the
       feed-forward capacitor and Cout.
   * - 18
     - A full-to-eco toggle after a full-mode start-up, or after a long heavy-load
       period at 125 C followed by a load drop: the floating eco plate keeps the
       voltage that its history left, and the toggle dumps it into VG; 0.45 V or more
       of dip is estimated at 0.3 mA.
     - blocks the toggle band
     - A long lvt pmos (0.42/8) holds the free plate at VOUT in full mode through
       megaohms, which settles it in tens of microseconds and leaves the full-mode
       loop alone (1 dB of PSRR at 100 kHz). The toggle bench now starts from a
       transient start-up, visits 5 mA in full before the second full-to-eco toggle,
       and takes tfirst. A toggle 20 us after EN still dips by 0.28 to 0.70 V, and 50 us
       after EN by up to 0.45 V at ss, -40 C; from 100 us on every corner stays within
       20 mV, so the datasheet asks for 100 us in full mode before switching to eco.
     - ``make mode-toggle`` (the MODE toggle record): the toggle bench with tfirst at 20,
       50, 100 and 200 us in the crossings; row mode_toggle (200 us) of the sign-off run.
       Fixed from 100 us after EN; the earlier toggle is listed.
   * - 19
     - On a full-to-eco toggle the eco Rz gate, parked at VIN, is shorted onto rz_gate,
       which lifts it above VOUT and cuts both nulling resistors off for 0.2 to 1.1 us.
     - costs margin
     - A 29 um MIM plate from rz_gate to VOUT cut the share, but it also held rz_gate
       above VOUT during an eco start-up, so both nulling resistors stayed off, VG
       slewed on the pass device's gate alone and VOUT overshot to VIN (1.62 V at
       ss_cold); it was taken out. The toggle bench gives the same excursions with
       and without it (at most 20.5 mV at 0.3 mA, 20 uA and 10 uA), so the short
       cut-off costs no margin that the benches show. The park stays at VIN, because
       parking at VOUT let the lvt fingers leak at 125 C and cut PSRR at 100 kHz to
       20.2 dB there.
     - toggle bench at 0.3 mA and at 20 uA with 10 uA between in the crossings,
       schematic; startup bench at ss_cold. Measured, no change kept.
   * - 20
     - The plan gave the bias resistor as about 390 kOhm, while ten 19 um segments of
       0.69 um res_high_po are about 97 kOhm (the review's own estimate from the plan).
     - cosmetic
     - The plan's figure was wrong. The beta multiplier needs 93.8 kOhm for 0.5 uA at
       tt; the ten segments, a head each, give 94.7 kOhm and 522 nA of bias at tt,
       against 496 nA with one 210 um bar in their place. The tail sits at 53 mV at
       ss, -40 C, full, 5 mA.
     - bias row of ``make sizing`` and the operating point of its netlist at tt;
       operating point of the psrr bench's circuit at ss_cold; tail_headroom stays on
       signoff/pending. Wrong as stated.
   * - 21
     - The slow leg enable ramps the tail only from eco to full; from full to eco the
       leg current falls in about 21 ns.
     - cosmetic
     - Left: the falling tail step disturbs VOUT by at most 12.3 mV (toggle_eco_mv,
       ff_hot), less than the slowed rising one's 20.5 mV (toggle_full_mv), toggle
       bench of the sign-off run.
     - toggle_eco_mv of the toggle bench. No change.
   * - 22
     - At ff, 125 C, 1.62 V the eco fingers that are off leak about 1.3 nA each, so
       the floating part is not free of signal in full mode.
     - cosmetic
     - The plate holder of row 18 ties it to VOUT through megaohms anyway; the full-mode
       loop and PSRR at 100 kHz include it.
     - loop and psrr benches in the crossings. Stated.
   * - 23
     - The plan stated PSRR at DC for full mode only.
     - cosmetic
     - The datasheet states both modes.
     - psrr_dc_eco of the sign-off run: at least 62.6 dB (ff_hot). Stated.

   * - 24
     - Logic draws its charge at the clock edge: 3.6 mA as 2 ns triangles at 50 MHz,
       full, tt, dips VOUT 21.6 % with the IP's 200 pF and 6.7 % with 0.3 nF; with 3.3 nF
       it holds 0.92 %, but the loop then had 29.8 degrees (full) and 30.8 degrees (eco)
       at ff_hot. The job bench drew its 4 mA as DC.
     - blocks the first use case at full current
     - The amplifier tail follows the load through a replica that is one pass finger, so
       the crossover falls with the output pole (note on the load-following tail). The job
       bench draws its load as per-cycle charge at the clock edges beside I/(f x 30 mV) of
       rail capacitance, and the datasheet states 0 to 3.3 nF with that rule.
     - rows pm_eco_rail_3n3, pm_full_rail_3n3, startup_eco_rail_3n3,
       startup_full_rail_3n3 and undershoot_rail_3n3, function_full and function_eco on
       the clocked job bench; figures in the datasheet's table. Fixed.
   * - 25
     - Ten mismatch samples of the loop bench, full, ff_hot: 29.9 to 61.8 degrees. In the
       worst sample Rz's gate sits 110 mV above VOUT at 50 uA, lifted by the leakage of the
       eco resistor's lvt gate switch at VSG 0; the tracking diode and replica are single
       small devices.
     - blocks stability in production
     - Standard-threshold gate switch; a four-finger tracking diode and a replica of a
       whole pass finger. The load-following tail brought a fault of its own over
       mismatch (the loop's gain at DC could change sign in eco), mended with a 7 nA sink
       on VG and a 2 um mirror (note on the load-following tail).
     - rows pm_eco_mismatch and pm_full_mismatch, 30 samples at tt, ss_cold and ff_hot
       with 3.3 nF beside VOUT, extracted core. Fixed.
   * - 26
     - A full-mode start-up drags the eco plate to -1.14 V (tt) and -1.27 V (ss_cold),
       so the eco Rz sees 2.9 V across its oxide, and a MODE switch must wait 100 us.
     - device overstress; costs the toggle
     - A transmission gate ties the plate to VOUT for about 50 us from EN (note on the
       start window). A rating bench now checks every transistor over power-up, EN and
       MODE edges; it found the bias start-up's floating stack (mended) and nanosecond
       kicks at EN edges (listed, note on device rating).
     - rating bench, rows device_rating and device_rating_edges; rows
       mode_toggle_after_start and mode_toggle_after_start_settle (switch 20 us after EN,
       judged as a start-up). The plate stays within -0.012 and 1.39 V; the early toggle
       is met, and both rating rows are listed with their figures.
   * - 27
     - ff at 1.98 V: the full-mode margin is lower at 60 and 85 C than at 125 C, and no
       corner runs ff between 27 and 125 C; eco with 0.1 uA beside the divider has
       40.7 degrees at ff_hot.
     - costs margin
     - Crossings ff_60 and ff_85 added to ``make crossings``. Eco holds 45 degrees down
       to 0.1 uA with nothing beside VOUT, and with 3.3 nF down to about 3 uA (stated in
       the datasheet).
     - crossings record (schematic): full mode at ff, 60 and 85 C holds 88.4 degrees
       with nothing beside VOUT and 49.7 and 49.8 degrees with 3.3 nF; loop bench at 0.1
       to 10 uA, eco, 0 and 3.3 nF, 30 samples (extracted core, outside CI): 84.4 degrees
       or more at 0 nF, 34.7 to 43.0 degrees at 0.1 uA with 3.3 nF. Stated.
   * - 28
     - bias_startup is timed from the end of a 1 ms ramp and reads 0 us; the job bench's
       100 kHz tone covers a third of its period; the toggle bench never switches soon
       after a load drop; the full-mode tail sits 13 mV above saturation at ss_cold.
     - benches that cannot fail as meant
     - The power-up bench also times from VIN crossing 1.62 V, with rows for a 10 us
       ramp; the job record holds the tone's crest and trough, and its measurement fails
       if either falls at an end; the toggle bench's last switch comes 2 us after a 5 mA
       to 0.3 mA drop, judged against a copy held in full; the eco nulling resistor's gate
       now turns on over a few microseconds, so the charge that the drop leaves on the eco
       plate reaches VOUT slowly (note on the MODE toggle); the tail is now 0.1 to 20 uA
       and its devices are rechecked.
     - rows bias_startup_fast_eco, bias_startup_fast_full and mode_toggle_after_drop;
       tests in tests/test_post.py for the tone and the drop. The toggle after a drop is
       met.
   * - 29
     - A reference that arrives after the start window has closed, in full mode: the up
       comparator holds VG high while VREF is absent, and once VREF comes the pull-down
       moves VG by a volt while VOUT is near VSS and the long holder is off, so the eco
       plate reaches -0.50 to -0.57 V and the eco nulling resistor's oxide sees 2.13 to
       2.48 V against VIN + 0.1 V (review, few-device run with VG ramped at 0.3 V/us).
     - device overstress with a late reference
     - None in this change. The rating bench raises VREF with VIN, so no row sees this
       case; the start window would have to stay open until the start-up is done, not
       for a fixed time from EN.
     - not run on the project's benches; listed on signoff/pending (reference_late).
   * - 30
     - The always-connected Miller plate X has no holder: at start-up, before the
       tracking diode lifts Rz's gate off VOUT, X follows VG below VSS (review: -0.79 V at
       tt and -1.01 V at ss_cold with the window open).
     - costs margin
     - None needed so far: X is a MIM bottom plate and the p+ drain of Rz in its n-well at
       VOUT, so X below VOUT reverse-biases that junction. The closed loop gives the same
       swing, -0.80 V (tt), -0.99 V (ss_cold) and -0.25 V (ff_hot) (toggle_start deck on
       the schematic, outside CI), and the rating bench, which reads every terminal pair
       of every transistor over the same start-up, finds its worst excess elsewhere.
     - rating bench of the sign-off run, row device_rating (listed, at the bias
       sense node).
   * - 31
     - Mismatch eats the pull-down comparator's dead band at ss, -40 C: its trip point
       sits 20.8 mV below balance nominally, and over 60 fixed-seed samples (seed 7) the
       mean less three sigma is 0.3 mV, so a 3-sigma part would hold its 8 uA sink on at
       rest against a tail of a fraction of a microampere.
     - stability at 3 sigma
     - Inputs 4/2 in place of 2/1 (lvt), which also cut the drain-induced shift between
       the diode and output sides. The same 60-sample run of the comparators as drawn
       (one bias unit on the pull-down's, skewed inverter threshold): at 2/1 the mean is
       15.4 mV with sigma 5.9 mV at ss, -40 C; at 4/2, 18.5 mV with 4.3 mV, so 3 sigma
       keeps 5.5 mV of dead band. The pull-up's keeps 13.1 mV (few-device runs at the
       tt, ss and ff mismatch corners, outside CI).
     - mismatch rows pm_eco_mismatch and pm_full_mismatch (30 samples) of the sign-off
       run; a transient rest run over mismatch was not made. Mended; the 3-sigma margin
       is stated in the note on the fast boost.
   * - 32
     - FB follows VOUT at 0.91 to 0.93 above 1 MHz through the feed-forward capacitor, not
       at 0.5, so a fast error trips the boost at about 23 to 32 mV on VOUT, not 50 to
       60 mV (review, few-device run).
     - cosmetic
     - The note on the fast boost and the datasheet give the trip on VOUT as about 30 mV
       for a fast error.
     - stated.
   * - 33
     - The pull-up's 50/1 source, copying a 1/1 diode, gives 1.65 uA at tt and 0.70 uA at
       ss, -40 C, a quarter of the stated 6 uA: the wide copy and the narrow diode differ
       in threshold in weak inversion (review, few-device run).
     - costs margin
     - Confirmed with the bias block itself: 2.3 uA at tt, 1.1 uA at ss_cold, 4.5 uA at
       ff_hot into VG at 1 V (operating point, schematic, outside CI). The comments, the
       sizing rule and the note give these figures; the eco overshoot row holds with them.
     - row overshoot_eco of the sign-off run. Stated.
   * - 34
     - The start window lasts 22.2 us at ff_hot in the review's deck, under the plan's
       26 us, against a start-up of up to 25 us.
     - costs margin
     - In the closed loop the window closes 28.5 us (tt), 41.7 us (ss_cold) and 26.0 us
       (ff_hot) after EN, when the full-mode start-up has settled in 17.0, 21.5 and 13.5 us
       (toggle_start deck on the schematic, outside CI; row startup_full).
     - rows mode_toggle_after_start and mode_toggle_after_start_settle of the sign-off
       run, which switch 20 us after EN. Margin stated.
   * - 35
     - The start window's reset device is not sized: a 0.42/0.15 pmos leaks 20.8 nA at ff,
       125 C, as much as the window's 21 nA ramp, and the window never closes (review,
       few-device run).
     - costs margin
     - None needed: in the closed loop at ff_hot late_b falls to 45 mV by the end of the
       record, since the drawn ramp is a bias-unit copy larger than the reset's leakage
       there (toggle_start deck on the schematic, outside CI).
     - rating and toggle_start benches of the sign-off run. Not a failure of the design.
   * - 36
     - The slow eco Rz switch hands its 3.2 pF gate charge to rz_gate when MODE goes to
       eco: at 10 uA rz_gate rises from 0.96 to 1.37 V at tt for about 0.4 us, so the
       fixed Rz goes from 28 kOhm to 1.8 MOhm (review, few-device run with ideal sinks);
       a linear model says that moment is too short to grow.
     - costs margin
     - None in this change. The switches of row mode_toggle run at 0.3 mA, where the
       review gives 7.0 to 10.4 kOhm.
     - row mode_toggle of the sign-off run; a switch at 10 uA is not run.
   * - 37
     - The pass device's sizing figure is optimistic: at ss, -40 C with 200 mV across and
       VG at 0.36 V it carries 3.81 mA, not 5 mA (review, single-device run).
     - cosmetic
     - The dropout row is what the specification binds, and it holds.
     - row dropout of the sign-off run. Stated.
   * - 38
     - The fast boost drawn: the extracted core undershot the eco step by 139 to 177 mV
       where the schematic gave 60 to 81 mV (sign-off run of the first cut). The pull-down
       comparator's output carried 48 fF of wiring, 12 fF of it to its own mirror node, and
       moved on a quarter of a microampere.
     - costs the eco step row
     - Rows of the amplifier drawn against the routing columns, the comparators' output
       tracks kept off their mirror tracks, one bias unit on the pull-down's comparator
       and its inverter skewed to trip about 0.6 V below VIN (note on the fast boost).
     - rows undershoot_eco and overshoot_eco of the sign-off run. Met.
   * - 39
     - An eco start-up at 10 uA at ff_hot rings: the pull-down brings VOUT up, the
       pull-up and pull-down then hand VG back and forth while the eco loop, on a
       fraction of a microampere, catches up, and VOUT swings up to 88 mV above and 60 mV
       below 1.2 V for about 40 us (startup bench of the sign-off run, extracted core).
     - costs margin
     - None in this change; the start-up rows hold (41.5 us, and 70.8 us with 3.3 nF
       beside VOUT). No row limits start-up overshoot; the datasheet states it.
     - rows startup_eco and startup_eco_rail_3n3 of the sign-off run. The ringing ended
       when the comparator tails were widened (row 40).
   * - 40
     - Full mode, 5 to 0.3 mA beside 3.3 nF: the boosts take turns and VOUT cycles
       8.2 % off (ff_hot).
     - blocks use case 1
     - Comparator tails four times wider (note on the boost after a load drop).
     - rows vout_after_drop, vout_after_drop_mismatch
   * - 41
     - EN low: comparator outputs float and draw more than leakage; the VG sink's midpoint
       and the pull-down switch's source fall below VSS, stressing the devices above.
     - device stress
     - None; the datasheet states both.
     - row device_rating (listed)
   * - 42
     - At ss, 1.98 V, -40 C the start-up pull-up overcomes its copy; eco PSRR at DC
       falls to 47.5 dB.
     - blocks use case 1
     - Three-unit copy sized at 1.98 V; mirror 36/2 for mismatch.
     - rows psrr_dc_eco_ss_1v98, psrr_dc_full_ss_1v98
