# Amplifier tail that follows the load

## Failure

Logic that draws I at a 50 MHz clock needs about I/(f x 30 mV) of capacitance beside
VOUT, 3.3 nF for 5 mA. With a fixed tail (2 uA in eco, 40 uA in full) the loop crossed
over near 2 MHz in full mode at every load, while the output pole gm/C of the pass
device falls to tens of kilohertz at light load with 3.3 nF. The margin with 3.3 nF was
30.8 degrees in eco and 29.8 degrees in full at ff_hot (sign-off run before this change,
extracted core). A nulling resistor can place its zero on the output pole for one
capacitance only, so no Rz or Cc fixes the whole range (note on capacitance beside VOUT).

## Fix

The tail is a small fixed part plus a copy of the load current. The replica of the pass
device is one of its own 5/0.25 um fingers, 1/160 of it, so it needs no narrow-width
correction. Its current is folded by a 16/1 nmos diode and mirrored 9:16 into the tail,
which gives load/285, and 1:1 into the tracking diode of Rz. Eco switches in twice that
copy again (load/95 in all): eco has twice the Miller capacitance, so it keeps its margin
with 3.3 nF, and the wider crossover is what lets the rail reject the input's 100 kHz
ripple at mid load (the job bench at 300 uA went from 3.2 % to 1.8 % with it, tt,
schematic). The fixed part is a 2/4 device
on the bias, 110 nA at tt in eco, and the mode leg adds one 4/1 unit (0.5 uA) in full.
In weak inversion both gm of the pair and gm of the pass device scale with their
currents, so the crossover now falls with the output pole. Sizes came from a sweep with an
ideal tail current at each load (schematic, three corners): fixed plus load/250 held
47.6 degrees with 3.3 nF in full and PSRR at 100 kHz of 24.3 dB at 5 mA.

Four side effects had to be dealt with.

1. The 2/1 finger that first set the fixed tail lies in a bin whose ff model card is
   invalid (ngspice's "Dsub is negative"). A 1/1 device moved by 30 % against the 4/1
   bias unit over process and temperature and starved the eco tail at -40 C. 2/4 stays
   within 4 % (single-device runs against a 0.5 uA 4/1 reference, every process at -40,
   27 and 125 C).
2. With the tail depending on VG through the replica, the mirror's and the pair's output
   conductances are nearly cancelled by the tail's own dependence on VG, and any fixed
   current into VG becomes a conductance of either sign. xp_vg_off at 0.15 um leaked
   18 to 31 nA into VG at ff, 125 C and made the eco loop's gain negative at DC; it is
   0.5 um long now (0.2 pA). Over mismatch, 4 of 30 samples still turned the eco loop's
   gain at DC negative at 100 to 500 uA (phase of -119 degrees at 1 Hz, loop bench at tt,
   schematic). A fixed sink on VG (0.42/8 devices in series on the bias) and a 2 um long
   mirror make that conductance positive. With 2.3 nA and the 1 um mirror all 30 samples
   held at tt; with the eco copy added, 3.5 nA still lost 3 of 30 at ss, -40 C and 7 nA
   1 of 30. With 7 nA and the 2 um mirror every sample holds at tt, ss_cold and ff_hot,
   with 54.8 dB or more of loop gain at DC (loop bench with 30 samples, schematic).
3. The slew boost compared the mirror's diode current with a fixed sink. With the 110 nA
   tail that sink sat at the diode's share at tt, -40 C over mismatch and held the boost
   half on (VOUT 2.3 % high). The sink is now six 0.42/8 in series, about 2.3 nA, so the
   boost turns on below a third of the share. The boost's pull-down is capped near 3 uA
   by six bias units in series: on the VREF-gated device alone it drew 1.2 uA at ss,
   -40 C (93 us eco start-up) and, widened, overshot VOUT by 110 mV at ff, 125 C.
4. At ss, -40 C, 5 mA the tail node sits at 82 mV, and a 4/1 fold with a 2.5/1 copy put the
   copy in triode at 56 % of its share; PSRR at 100 kHz fell to 21.1 dB (signoff sim of the psrr
   bench at ss_cold, core extracted, before the widening). The fold is
   16/1 in 4 um fingers and the copy 9/1, and the replica's cascode is 24 um, which also
   gives the replica more room above its saturation voltage.

## Result

Rows of the sign-off run (extracted core) are in the datasheet's table: pm_eco_rail_3n3
and pm_full_rail_3n3 are met, and so are pm_eco_mismatch and pm_full_mismatch with 30
samples at each sign-off corner. Eco quiescent current fell from 5.7 to 4.53 uA and full
from 38.1 to 5.66 uA (rows iq_eco and iq_full), since the full-mode tail is now only 0.6 uA
at the least load. The bandwidth at light load is the price: with nothing beside VOUT the
eco loop crosses over at 10.7 to 13.5 kHz at
10 uA, which makes eco start-up and the eco load step slower (notes on the start window
and on the eco step).
