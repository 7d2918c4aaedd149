# Input pair and tail headroom at ss, -40 C

## Failure

The nfet_01v8_lvt pair at 0.5 um and 20 um a side needs about 0.58 V of VGS at ss,
-40 C with 20 uA a side, which leaves the tail 20 mV at the 0.6 V common mode. The full
leg then fell to 22 uA instead of about 31 uA at that corner (ngspice operating point of
the schematic at the time).

## Fix, in part

The pair is 80 um a side at 2 um (two 40 um halves), which raises the tail to 62 mV at
ss, -40 C, 1.62 V, full mode, 5 mA, 22 mV above the tail device's saturation voltage
(headroom table of sizing/size.py). That is short of the plan's 100 mV. There the mode
leg carries 24.5 uA and the eco tail 1.28 uA, about 10% under 76 and 4 times the bias
unit's 0.355 uA (ngspice operating point of the schematic). A wider pair costs FB
capacitance and a lower common mode is not available, so the shortfall stays listed.
