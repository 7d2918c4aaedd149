# Start-up copy at the top of the supply

## Failure

PSRR at DC in eco fell to 47.5 dB at ss with the passives high, 1.98 V and -40 C (row
psrr_dc_eco_ss_1v98, `signoff sim` of the psrr bench at ss_cold with VIN at 1.98 V,
extracted core, on 58ac4fa with the row added), against 50 dB; full mode held 56.9 dB. No
sign-off corner holds ss at 1.98 V, and the crossings were not run on this design.

The bias start-up's long pull-up, a 0.42/20 pmos with its gate at VSS while EN is high,
draws more as VIN rises, most at -40 C, while the bias current falls in the cold. At 1.98
V and -40 C it draws 1.97 of the bias current at ss, 1.92 at tt and 1.82 at ff (operating
points of `make sizing`, schematic), against 1.11 at ff_hot. The copy that holds the sense
node low was two bias units, so it left saturation there and the sense node rose with VIN:
237 mV in the schematic's operating point, and from 0.22 V at 1.94 V to 0.51 V at 1.98 V
on the extracted core in the DC sweep of VIN that came with the fault (not rerun here).
The kick nmos then conducted from pbias, the bias current followed VIN, and every block on
NBIAS, the sink on VG among them, moved VOUT with it. The sizing check of the copy read
only the three sign-off corners, where the largest share is 1.11 at ff_hot, so two units
passed it.

## Fix

The sizing check reads each process at 1.98 V and at -40 and 125 C as well, with the
passives of the process's sign-off corner, and asks for three units (12/1), which outweigh
the pull-up 1.52-fold at ss, 1.98 V, -40 C. The third unit is drawn in the beta
multiplier's bank, beside the k units, which stay centred on the reference diode. The
sense node now sits at 27 mV or less at every one of those points and the three sign-off
corners, where the kick nmos carries at most 24 pA (ff_hot); at the sign-off corners it
sits at 9 to 19 mV, from 14 to 32 mV before (operating points of `make sizing`,
schematic). The quiescent current does not change, since the copy sinks only what the
pull-up gives: iq_eco and iq_full read 7.49 and 8.61 uA before and after (sign-off runs).

The stronger copy lets the kick go at a smaller bias current, from about a third of the
running current at tt (545 nA of pull-up over three units against 522 nA of bias, the same
operating points). The bias still starts from EN and from a supply ramp at tt, ss and ff
with the passives of each sign-off corner, at 1.62 and 1.98 V, -40 and 125 C: 108 runs of
every row of the startup and powerup benches on the final core, the slowest 33.0 us
against 100 us (`signoff sim` with `--at`, extracted core, outside CI).

## Mirror over the new draw

The redrawn core is extracted with its devices in another order, so its fixed-seed
mismatch samples are a new draw. On it, pm_full_mismatch failed at ss_cold: sample 28 of
30 had a loop-gain phase of -107.5 degrees at 1 Hz at 2.4 mA in full mode (`signoff sim`
of the loop bench at ss_cold, extracted core). Swept from 1 mHz, its loop gain at DC there
is 118 dB with the sign turned, and the other loads of that sample are positive; the old
core's draw with the third copy unit added to its extracted netlist holds that sample at
79.3 dB, so the copy is not the cause. Of 100 samples at ss_cold, full, 3.3 nF, only that
one turned, and the samples nearest the edge are those with the most negative offset at FB
(-2.8 mV for sample 28, against a spread of 0.93 mV): the amplifier's mirror and pair
leave weak inversion as the tail follows the load, so an offset changes how a tail step
splits between the sides, and the tail's dependence on VG then works against the output
conductance. The same samples lie nearest the edge in eco.

The mirror is 36/2 a side in eight 4.5 um fingers, from 24/2 in 3 um fingers (gm/ID 12.5
in `make sizing` in place of 11), which lowers both its offset and its move out of weak
inversion. On the same draw, with the mirror's width changed in the extracted netlist, the
largest gain at DC over 100 samples at ss_cold went from the turned 118 dB to 77.2 dB in
full and from 94.7 to 76.6 dB in eco, and at tt and ff_hot in full from 83.1 and 81.1 to
75.5 and 75.0 dB. 48/2 gave 73.2 dB in full but took 0.5 degrees from the full loop's
margin with 3.3 nF at ff_hot, where 36/2 takes 0.25, and 24/4 made it worse (two samples
turned). A sink of 50 nA on VG held every sample too, but cut the loop's gain at DC at 50
uA in full from 62 to 51 dB (loop bench, extracted core edited, outside CI). On the core
redrawn with the 36/2 mirror, 100 samples at ss_cold keep their sign with the largest gain
at DC 75.4 dB in full and 77.3 dB in eco (the same runs).

## Result

In the clean-clone run of `.ci/run` on 5c22860 (extracted core) every row that was met
holds: psrr_dc_eco_ss_1v98 reads 58.8 dB and psrr_dc_full_ss_1v98 66.9 dB, from 47.5 and
56.9 dB; at the sign-off corners psrr_dc_eco reads 54.0 dB and psrr_dc_full 58.7 dB, from
54.2 and 59.9 dB, the fall in full following the mirror, which at 48/2 gave 58.2 dB in the
edited netlist; pm_eco_mismatch holds 53.0 and pm_full_mismatch 46.0 degrees at worst,
from 51.8 and 45.7; iq_eco and iq_full stay at 7.49 and 8.61 uA; vout_after_drop and
vout_after_drop_mismatch read 0.470 and 0.455 %. device_rating, still listed, reads 170 to
297 mV, from 183 to 331 mV.
