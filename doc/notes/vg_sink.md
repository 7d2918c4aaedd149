# Sink on VG over a new mismatch draw

## Failure

With the comparator tails widened (note on the boost after a load drop) the clean-clone run
of `.ci/run` on e8d1bfe failed row pm_eco_mismatch: at ss_cold, eco, 3.3 nF, sample 28
of 30, the loop bench stopped with a loop-gain phase of -135 degrees at 1 Hz at 500 uA,
where the gain at DC had turned negative. The comparators were off in that sample
(kick_down at VSS, kick_up at VIN at every load of the bench), so they carried no
current into VG. The redrawn core is extracted with its devices in another order, and
ngspice draws mismatch device by device, so the 30 samples were a new draw of the
fragile balance that the note on the load-following tail describes: the tail's
dependence on VG nearly cancels the mirror's and the pair's output conductances, and a
fixed sink on VG keeps the sum positive. Of 100 samples at ss_cold, eco, 500 uA with
3.3 nF, the 7 nA sink (two 0.42/8 in series) lost 2 on the redrawn core and none on the
core before this change, whose largest gain at DC, 99.1 dB, showed a sample as near to the
edge (`signoff sim` of the loop bench with 100 samples, extracted core, outside CI).

## Fix

One 0.42/8, 15.6 nA at tt (`make sizing`), twice the current of the stack it replaces.
The sink trades the sign's margin against the gain at DC at light load, where the tail is
smallest. On the redrawn core a 0.42/4 (28 nA) held every sample but left PSRR at DC in
eco at 45.9 dB at ff_hot and VOUT 2.51 % off over mismatch at tt, against 50 dB and
2.5 %, and a 0.42/6 (19 nA) kept only 51.1 dB (psrr and accuracy benches, extracted core,
outside CI). On 100 samples at ss_cold, eco, 500 uA with 3.3 nF, with the sink's length
changed in one extracted netlist so that every current sees the same draw, the largest
gain at DC, the sample nearest the edge, is 97.7 dB at 7 nA, 91.3 dB at 10 nA, 89.3 dB at
14 nA, 84.8 dB at 19 nA and 80.5 dB at 28 nA, and no sample lost its sign. On the draw
that failed, an ideal 7 nA added to the stack rescued both lost samples. The sign still
rests on the sink: at 14 nA some samples lie within 10 dB of the edge, so a core redrawn
again draws new samples near it, and the row's 30 samples at each corner are the check.

## Result

In the clean-clone run of `.ci/run` on 78bb1c6 every row holds: pm_eco_mismatch 51.8 and
pm_full_mismatch 45.7 degrees at worst, psrr_dc_eco 54.2 dB, vout_accuracy_eco 1.37 % and
vout_mismatch_eco 1.52 %, against 60.3 dB, 0.84 % and 1.00 % with 7 nA in the sign-off run
of 09481ca. With VREF held
at VSS the rail now rises to 44.2 mV in full at ff_hot (row vout_no_reference_full), where
the sink draws the pass device's gate down until it conducts; the same deck with the
7 nA sink in the extracted netlist gives 5.2 mV (outside CI).

