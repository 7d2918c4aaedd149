# Input pair and tail headroom at ss, -40 C

## Failure

The nfet_01v8_lvt pair at 0.5 um and 20 um a side needed about 0.58 V of VGS at ss,
-40 C with 20 uA a side, which left the tail 20 mV at the 0.6 V common mode, and the full
leg fell to 22 uA instead of about 31 uA there (ngspice operating point of the schematic
at the time).

## Fix, in part

The pair is 80 um a side at 4 um (two halves of 40/4), which leaves the tail at 53 mV at
ss, -40 C, 1.62 V, full mode, 5 mA, 13 mV above the tail device's saturation voltage of
40 mV (ngspice operating point of the psrr bench's circuit, schematic). The leg carries
23.5 uA there and the eco tail 1.31 uA. The length went from 2 to 4 um to balance the
pair's output conductances (see the note on PSRR at the skewed corners), which cost 9 mV
of tail. The headroom table of `make sizing`, from its own operating point of the
schematic at that corner, gives 54 mV across the tail, 14 mV above its saturation voltage,
and 13 mV of margin for the leg, both flagged under its 100 mV. A 100 mV tail would take
646 um a side at 4 um and 20 uA a side (pair current density at 0.5 V of VGS with body
effect, from the ss_cold gm/ID table of nfet_01v8_lvt that `make sizing` sweeps, worked
outside the sizing script) and the FB node's capacitance with it, so the shortfall stays
listed. Every row is met at that corner.

## With the tail that follows the load

The tail now carries 0.1 to 20 uA in place of 2 and 40 uA, so the pair needs less VGS and
the tail node sits at 76 mV at ss, -40 C, 1.62 V, full mode, 5 mA. The fixed devices there
have 32 mV (2/4) and 37 mV (the mode leg) above their saturation voltages, and the copy of
the replica current is 21 mV into triode, where it delivers 12.5 uA, 73 % of its 17.2 uA
share (operating point of the psrr bench's circuit, schematic). The shortfall against the
plan's 100 mV stays listed. It costs PSRR at 100 kHz at that corner, and every row is met
there.
