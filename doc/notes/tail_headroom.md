# Input pair and tail headroom at ss, -40 C

## Failure

The nfet_01v8_lvt pair at 0.5 um and 20 um a side needs about 0.58 V of VGS at ss,
-40 C with 20 uA a side, which leaves the tail 20 mV at the 0.6 V common mode. The full
leg then fell to 22 uA instead of about 31 uA at that corner.

## Fix, in part

The pair is 80 um a side at 1 um (two 40 um halves), which raises the tail to about
63 mV at ss, -40 C, 1.62 V (ngspice operating point, full mode, 10 uA). That is short
of the plan's 100 mV. The tail and leg devices are in weak inversion, where 63 mV is
about three thermal voltages at -40 C, so the tail current is within about 10% of its
design value there. A wider pair costs FB capacitance and a lower common mode is not
available, so the shortfall stays listed.
