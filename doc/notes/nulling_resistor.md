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
a low-impedance node, takes the diode's current as a little more load. Rz times gm of the
pass device is set by the width ratio of Rz to the diode and the replica ratio. Over the
operating points of the sizing script (each mode's least and greatest load at tt, ss_cold
and ff_hot, schematic) the gate lies between 0.43 V (ss_cold, full, 5 mA) and 1.24 V
(ff_hot, full, 50 uA). The phase margin is at least 68.4 degrees in eco and 61.1 degrees
in full over each mode's loads at tt, ss_cold and ff_hot (loop bench, core extracted; rows
pm_eco and pm_full of the sign-off run give the same).

## At ff, 125 C

The lvt threshold there is only about 40 to 50 mV (ngspice, ff_hot). In eco at 10 uA the
diode carries mostly the floor current at 56 mV of VSG, and the two nulling resistors in
parallel give 3.25 kOhm against 4.85 kOhm of 1/gm: Rz times gm is 0.67, and the zero moves
into the right half-plane at 4.72 MHz, 26 times the output pole at 184 kHz (Rz table and
findings of `make sizing`, ff_hot). No zero then offsets the output pole, and at that load
the eco loop crosses over at 127 kHz with 68.4 degrees of margin, its lowest over loads
and corners (loop bench at ff_hot, core extracted). The right-half-plane zero lies 37
times above the crossover and costs about 1.5 degrees there (worked from the two
frequencies). The tracking is weakest at this corner.

In full mode at 50 uA the gate sits 31 mV above VOUT (sizing operating point; 30.7 mV in the
loop bench). The eco resistor's gate line is parked at VIN there, and the lvt pmos of its
gate switch, at VSG near zero, leaks 479 nA into the node, more than the sink and the floor
draw (184 and 200 nA); the other 95 nA flows back into VOUT through the tracking diode,
which the share column of the Rz table prints as -1.82 (operating point of the sizing deck
at ff_hot, full, 50 uA, with the node's currents saved). Rz is then set by that leakage and
not by the pass current: at -31 mV of VSG the fingers still conduct, at 15.9 kOhm (Rz times
gm 11.9, zero at 1.04 MHz in the left half-plane), and the margin there, 61.1 degrees at a
2.51 MHz crossover, is full mode's lowest (loop bench at ff_hot). From 108 uA the gate is
back below VOUT. More leakage, on a hotter or faster die, would lift the gate further and
raise Rz steeply; no run here goes beyond ff_hot.

## Replica headroom at ss, -40 C

At ss, -40 C, 1.62 V, full mode, 5 mA the replica has 318 mV across it against a
saturation voltage of 247 mV, 71 mV of margin where the plan asks for 100 mV (headroom
table of `make sizing`, operating point of the schematic). Its drain sits a cascode VSG
above VREF, 103 mV above VOUT, which costs 3% of replica current against a drain at VOUT
(a lone replica at the same node voltages, ngspice); the rows at ss_cold are met, pm_full
with 62.2 degrees (sign-off run, core extracted). The margin shrinks as VIN falls: with VIN
at 1.50 V the replica is below its saturation voltage, yet its current falls only 5% and Rz
rises 4% (operating-point deck of `make sizing` at ss_cold with VIN stepped down,
schematic), so the tracking degrades softly, and only below the input range.

## Gate switch, replica and diode after the load-following tail

The sections above describe the design before the amplifier tail followed the load. Three
things have changed since, each for a fault that they describe.

The eco resistor's gate switch is now standard-threshold on both sides. Its lvt pmos at
VSG 0 leaked up to 0.5 uA into rz_gate at 125 C, so leakage set Rz at full mode's least
load, and over mismatch it lifted the gate 110 mV above VOUT and left 29.9 degrees. The
gate passes no DC current, so a weak switch will do. At ff_hot, full, 50 uA the tracking
diode's VSG is now +40 mV, against -31 mV before (loop bench, schematic).

The replica is one of the pass device's own 5/0.25 um fingers, 1/160 of it, in place of
the 0.8 um finger that carried 1.3 to 3.5 times its share. Its current is folded 1:1 into
the tracking diode, which is four 1/0.35 fingers, so one finger's mismatch no longer sets
Rz, and the floor is four times larger (3.2/1) to keep the same current per finger. At
ss, -40 C, 1.62 V, 5 mA the replica carries 29 uA.

The replica's cascode is 24 um, where 8 um left the replica 45 mV above its saturation
voltage at ss, -40 C, 5 mA (operating point of the schematic).
