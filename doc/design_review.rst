Design review
=============

The plan was reviewed before any circuit was designed, by passes that had only the
specification and the plan and worked concrete cases by hand. A second set of cases came
from a later reading of the plan. The table keeps each finding, the fix taken and the
run that covers it now. "Sign-off run" means ``signoff run signoff/weyreg.toml`` on the
schematic at tt, ss_cold and ff_hot; figures are in ``spec/table.md`` of that run.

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
       gate one lvt diode VSG below VOUT. No node needs to leave the rails.
     - loop bench, seven loads, every corner, prints the VSG of the tracking diode.
       Covered by the sign-off run (pm_eco, pm_full).
   * - 2
     - A pass device sized at 125 C alone has too little overdrive at ss, -40 C, and
       the loop gain falls where VG reaches the amplifier's floor.
     - blocks dropout
     - Sized at ss for both ends. The plan's pfet_01v8_lvt leaks 60 to 300 uA at
       ff, 125 C with VGS at 0, above the 10 uA least load, so the pass device is
       pfet_01v8 at 0.25 um, 800 um wide (see the pass-device note).
     - dropout row at -40, 27 and 125 C on every corner; accuracy rows at ff_hot with
       10 uA. Covered by the sign-off run.
   * - 3
     - The wide input pair loads FB, and the 150 kOhm divider source puts a pole
       inside the full-mode crossover; injecting at the FB gate hides it.
     - blocks pm_full
     - Injection between VOUT and the divider top; a 0.8 pF feed-forward MIM across
       the upper half.
     - tests/test_loop.py (known RC at the break); loop bench at every corner.
       Covered. The extracted core is not drawn yet.
   * - 4
     - Logic cannot draw the whole load in CI time, and a large logic load needs
       nanofarads of rail capacitance.
     - blocks function rows, CI time
     - 34 flops of logic beside a current sink for iload; 3 us of activity after
       reset; the bench prints the mean load current.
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
     - A cascode with its gate at VREF holds the replica drain near VOUT; the ratio was
       set from the simulated phase margin.
     - sizing table of Rz times gm and the zero-to-pole ratio (``make sizing``); loop
       bench at every corner. Covered.
   * - 7
     - Eco start-up must slew about 2.2 V on Cc from the eco tail.
     - costs margin
     - Slew-boost pull-down on VG that conducts once the mirror's diode side carries
       under a quarter of its share. A strong pull-down overshot VOUT to 1.4 V, so it
       is a weak 0.42/1 um device (see the slew-boost note).
     - startup bench at both loads and every corner, printing t_slew_us. Covered:
       25 us at ss_cold in the sign-off run.
   * - 8
     - Reconnecting the switched part of Cc with a stale plate voltage kicks VOUT.
     - costs margin
     - While out of circuit its free plate is held at VG through a long PMOS.
     - The make target that toggles MODE is not built yet; listed in signoff/pending.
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
     - Holds: with 3.3 nF beside the rail the margin falls to 32.8 degrees (eco) and
       35.7 degrees (full) at tt, and to 24.0 and 30.5 degrees at ff_hot (sign-off
       run, schematic). Not fixed yet. The datasheet limits the
       load to the on-chip 200 pF until Cc and Rz are sized over a stated range.
     - loop bench with cload = 3.3n, rows pm_eco_rail_3n3 and pm_full_rail_3n3 of the
       project's own configuration, listed in signoff/pending.
