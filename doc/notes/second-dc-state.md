# A second DC state with en high

## Failure
With a `.nodeset` of 0.4 V on both outputs, the op bench at slow_cold found a state with en
high in which the internal enable stayed low: x at 3.5 mV, gca at the supply, vbn at 89 mV
and the outputs held near vcm by their clamps. The same deck without the nodeset found the
working point. The offset bench, which seeded its operating point the same way, was open to
the same state.

## Cause
Until the internal enable, vcmfb was clamped to vbn, so the CMFB diode drew its 40 nA from
vbn. vbn is fed from the bias diode through a long pass device, so that load pulled vbn
down. A low vbn keeps the bias-valid detector from firing, which keeps the internal enable
low and the clamp closed. The loop holds itself, so it is a DC solution with en high. The
transient runs of wake and powerup did not fall into it, but the DC solution was there.

## Fix
vcmfb is no longer clamped to vbn. From the en edge to the internal enable it is seeded by a
copy of the vbp diode, fed from the early enable, that pushes 40 nA into the CMFB diode and
so sets vcmfb at its balance without loading vbn. A PMOS opened by the internal enable cuts
the seed off, and an NMOS on the inverted early enable holds vcmfb at vss while en is low.
The op bench now finds the working point at every corner without a nodeset, and no bench
uses one. Wake at slow_cold went from 101 to 91 us.
