# Start-up pull-up model bin

## Failure

The bias start-up branch used one pfet_01v8 of 0.42 x 20 um as its weak pull-up. At the
ss corner that size falls in a model bin whose card has a negative Pclm, and ngspice
stops with a fatal parameter check, so no bench ran at ss_cold.

## Fix

Three 0.42 x 8 um devices in series. The copy of the core current that switches the
start-up off was doubled to two units, so it outweighs the pull-up at least twofold at
every corner (2.04 times at the worst operating point, sizing/size.py).
