# Outputs fell to ground during wake and power-up

## Failure
In the first wake and powerup runs both outputs fell to about 0 V for tens of microseconds
after the clamps released, forward-biasing the wells of the feedback devices by 0.55 V, and
the final value took over 150 us at slow_cold.

## Cause
vbp, the gate of the output PMOS sources, settled slowly: 20 nA charged about 800 um2 of
gate. The NMOS drivers were already on, so each output was pulled down before its source
woke. With Rc still off, x was also free to slew, and vcmfb started from 0 V.

## Fix
The vbp diode runs at 40 nA and the output source is a shorter device (w = 10 um,
l = 2.5 um), so vbp settles within a few microseconds. The vbp clamp is released on the
early enable, before the bias-valid detector fires. Until the internal enable, vcmfb is held
near its balance and the Rc gate at the supply, so Cc limits x from the first moment. vcmfb
was first clamped to vbn, which made a second DC state (see the note on it), and is now fed
by a seed current. The largest forward bias of any bulk-driven well during wake is now
0.31 V at fast_hot.
