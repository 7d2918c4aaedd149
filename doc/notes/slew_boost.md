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

## With the tail that follows the load

The eco tail fell from 2 uA to 110 nA, so the boost now does most of a start-up's slewing.
Its sense sink is six 0.42/8 in series, about 2.3 nA, which turns it on below a third of
the diode side's share (a fixed 1/16 unit would have held it on at balance). Its
pull-down's VREF-gated device is 8 um wide, with six bias units in series that cap the
current near 3 uA at every corner: on the VREF gate alone it drew 1.2 uA at ss, -40 C and
took 93 us for an eco start-up, and widened alone it overshot VOUT by 110 mV at ff,
125 C. boost_sense is held low while EN is low, since the 2.3 nA sink alone took 15 us to
pull it down after EN (note on the start window). Eco start-up settles in 30.4 us or less
and full in 36.7 us or less, with the highest VOUT at 1.210 V (rows startup_eco and
startup_full of the sign-off run, extracted core).

## Replaced

The fast boost, two ratioed comparators on FB and VREF with a pull-down and a pull-up on
VG, replaced the slew boost, its sense sinks and its VREF-gated pull-down (note on the
fast boost). The slew boost never turned on during the eco load step, since its sense
node moved on nanoamperes.
