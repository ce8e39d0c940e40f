# Metal1 notch where a strap meets a guard ring

## Failure
The first drawn pb_output failed KLayout's M1.b (0.18 um Metal1 space or notch) in five
places: at both ends of the vss strap between the driver's ring and the Rc stack's rings,
and at the foot of the vss port.

## Cause
The gencell's guard ring is 0.16 um of Metal1, and each strap was drawn to the ring's edge
rounded to 0.1 um, so it ran 0.01 um past the inner edge. That sliver stood 0.175 um from
the gate's Metal1 strip inside the ring.

## Fix
Every strap and port stub now ends 0.05 um inside the ring's outer edge, so it stays within
the ring's width.
