# Start-up pull-up model bin

## Failure

The bias start-up branch used one pfet_01v8 of 0.42 x 20 um as its weak pull-up. At the
ss corner that size falls in a model bin whose card has a negative Pclm, and ngspice
stops with a fatal parameter check, so no bench ran at ss_cold.

## Fix

Three 0.42 x 8 um devices in series. The copy of the core current that switches the
start-up off was doubled to two units, so it outweighs the pull-up at least twofold at
tt, ss_cold and ff_hot: the pull-up draws at most 0.933 of the bias current, at ff_hot,
so the two units outweigh it 2.14 times there (copy row of `make sizing`, which prints the
share as 0.93, from the operating points of the schematic at each mode's least and
greatest load).

## One device again

The three devices in series left two nodes floating while EN was low, and EN's edges
kicked them to -6.7 and +2.6 V (rating bench, extracted core; note on device rating). The
pull-up is one 0.42 x 20 um device again. No run log of the sign-off run or of the
crossings shows a fatal parameter check or a Pclm warning for it, at ss_cold among the
others.

The copy is three units since the note on the start-up copy at the top of the supply.
