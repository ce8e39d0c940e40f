# Power-down current doubled by the Rc clamp

## Failure
After the Rc clamp was added, powerdown at fast_hot read 27.8 nA against the 20 nA limit of
the specification (`signoff sim signoff/pocketbuffer.toml powerdown --corner fast_hot`).

## Cause
The clamp tied the Rc gate node to vdd while en was low. The Rc replica in pb_bias, a diode
chain from that node to vssf, then conducted 15 nA into the floating vssf, which returned
to ground through the off-state leakage of the loads and sinks into the clamped x and y
nodes. The clamp itself carried 20.5 nA.

## Fix
The clamp is fed from the early enable instead of vdd. It still holds Rc on from the en edge
to the internal enable, and it carries nothing while en is low. powerdown at fast_hot now
reads 14.9 nA.
