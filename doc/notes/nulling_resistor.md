# Nulling resistor and its tracking

## Failure

The plan placed Rz as an nfet_01v8_lvt from X to VG, its gate one matched NMOS diode
VGS above VG, with the diode current returned out of VG by an equal sink. Two faults
showed at the typical corner.

The pass device sits in weak inversion at light load (VSG of 0.13 V for the lvt device
and 0.4 to 0.7 V for pfet_01v8 at 10 uA, ngspice sweeps of the pass device alone), so VG lies within a diode drop of VIN and the
tracking diode's gate must rise above VIN. The feed device went into triode, Rz's gate
stuck at VIN and the diode's current no longer matched the sink.

The diode's current and the sink's current reach VG through different mirrors, and
each is a copy of the replica current, whose transconductance at 500 uA (eco) is about
14 uS. A few percent of mismatch between the two paths is a conductance at VG larger
than the amplifier's own output conductance (about 0.05 uS in eco). With the sink the
stronger, the loop gain changed sign below 10 Hz (phase of -178 degrees at 1 Hz,
eco, 500 uA, loop bench at tt on the schematic). The two conductances are estimates
from the replica current and the amplifier's bias, not simulated figures.

## Fix

Rz is a pfet_01v8_lvt in triode between VOUT and X, in its own n-well at VOUT, with Cc
from X to VG. Its gate is one pfet_01v8_lvt diode VSG below VOUT. The diode carries the
replica current out of VOUT into an NMOS sink, so no bias current enters VG and VOUT,
a low-impedance node, takes the diode's current as a little more load. The gate stays
between 0.44 and 1.18 V at every load and corner. Rz times gm of the pass device is set
by the width ratio of Rz to the diode and the replica ratio. In the sign-off run the
phase margin is at least 64.8 degrees in eco and 57.3 degrees in full over each mode's
loads at tt, ss_cold and ff_hot (loop bench, schematic).

At ff, 125 C the lvt diode's threshold is so low that at 10 uA its VSG is 17 mV, Rz times
gm falls to about 1.2 and the zero moves far above the output pole (sizing/size.py).
The eco margin there is still 64.8 degrees, but the tracking is weakest at that corner.
