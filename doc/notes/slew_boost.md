# Slew-boost strength

## Failure

With a 2/0.5 um pull-down, the slew boost pulled VG down far faster than the eco loop
could follow once FB came back near VREF. At tt in eco the output overshot to 1.4 V at
0.5 mA and then fell to 0.48 V before it settled, and at 10 uA it dipped to 1.02 V after
a 1.22 V peak (startup bench, tt). Both stayed within the 100 us start-up limit, but
such an excursion would upset logic that wakes with the rail.

## Fix

The pull-down is 0.42/1 um. Eco start-up now settles in 9 us at tt and 21 us at ss_cold
with no overshoot, and in 4.3 us at ff_hot with 72 mV of overshoot (startup bench at
each corner, signoff sim).
