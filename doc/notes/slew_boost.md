# Slew-boost strength

## Failure

With a 2/0.5 um pull-down, the slew boost pulled VG down far faster than the eco loop
could follow once FB came back near VREF. At tt in eco the output overshot to 1.4 V at
0.5 mA and then fell to 0.48 V before it settled, and at 10 uA it dipped to 1.02 V after
a 1.22 V peak (startup bench, tt). Both stayed within the 100 us start-up limit, but
such an excursion would upset logic that wakes with the rail.

## Fix

The pull-down is 0.42/1 um. Eco start-up now rises without overshoot at tt and ss_cold.
At 10 uA the output sags to 1.09 V for a few microseconds while the eco tail brings VG
back, and it settles within 2.5% in 9 us at tt, 21 us at ss_cold and 4.3 us at ff_hot,
where it overshoots by 72 mV (startup bench, sign-off run on the schematic).
