# PSRR at DC at the skewed corners

## Failure

At sf, -40 C, 1.62 V, full mode, 50 uA, PSRR at DC was 46.9 dB (psrr bench on the
schematic, crossings configuration). With the loop opened at DC the amplifier moved VG
by 1.20 V for each volt on VIN, where the pass device needs 1.03 V to keep its current.
The mirror holds its diode node 1.31 V below VIN there (0.31 V), while VG sits at 0.62 V
at 50 uA, so the FB-side half of the pair runs at 0.21 V of VDS and the VG side at 0.52 V.
The two output conductances then differ (4.6 against 3.4 uS), and the difference
reaches VG through the mirror. A supply-rejection estimate of the amplifier, beta gm1
over (gds1 - 1.03 gds2), gives the same 46 dB (ngspice operating points of the loop bench
with the loop opened by a 1 MH inductor).

## Fix

The pair is 80/4 a side, so its output conductance moves little with VDS, and the mirror
is 24/1, which puts the diode node near the middle of VG's range over load, so the
imbalance changes sign across the load range instead of growing at one end. PSRR at DC
in full mode reached 55.4 dB at sf, -40 C with single-finger devices; written in the
drawn finger counts it is 52.2 dB there (crossings record, schematic) and at least
57.3 dB at the sign-off corners with the core extracted (sign-off run). A wider mirror alone (40/0.5) cancelled
the imbalance at 50 uA but reversed it at 5 mA, and a longer mirror alone (10/1) made it
worse. Cascoding the pair left no headroom for VG at 5 mA and was dropped.
