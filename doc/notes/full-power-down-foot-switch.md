# Foot switch closed in full power-down

## Failure
With en_bias low and every channel enable high, the array drew 27.2 nA a channel at fast_hot
(80.1 nA from vdd, 0.5 nA from ibias and 28.2 nA from vcm, `x4_powerdown` in `signoff sim
signoff/pocketbuffer_x4.toml --corner fast_hot`), against 20 nA. With every enable low it
drew 6.8 nA a channel.

## Cause
A channel's early enable followed its own en alone, so the foot switch closed while the
header stayed open for want of bias valid. The clamps then hold gca, gcb and gcc at vdd and
the outputs at vcm, and the off sinks and drivers, long NMOS with their gates clamped low,
leak from those nodes into vssf and through the closed foot switch to vss. Voltage sources
put in series with channel 0's switches in a copy of the deck gave 22.9 nA through the foot
switch, made up of 6.7, 7.2 and 2.0 nA from the gca, gcb and gcc clamps and 3.4 nA from each
output clamp.

## Fix
The early enable of pb_power is the NAND of en and en_bias (MEA3 in series with MEA1, MEA4
beside MEA2), so a full power-down opens every foot switch whatever the channel enables.
x4_powerdown now holds every channel enable high: 6.78 nA a channel at fast_hot, and 6.60 nA
with every enable low (`--at channel_enables=0,1`).
