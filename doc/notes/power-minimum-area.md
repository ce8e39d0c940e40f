# Small metal islands in the first drawn pb_power

## Failure
The first drawn pb_power failed KLayout's DRC on minimum area in 42 places: 14 of M1.d
(0.09 um2), 22 of M2.d and two of M3.d and four of M4.d (0.144 um2 each). LVS matched and
the row was met. Once those were mended, M1.b (0.18 um Metal1 space or notch) failed at the
gate landings of both headers, MHD and MHO.

## Cause
The contact strips of the 0.3 um devices (MKX, MKY, MKCG, MEB1, MIB1, MIC1, MKGCA, MKGCB,
MKGCC, MKCW) are 0.3 x 0.21 um of Metal1, and where such a strip only reaches a via it
stands alone. The landings of the gates and sources on the tracks, and the via stacks of
the capacitor plates, left 0.3 um square pads on Metal2, Metal3 and Metal4 between two
cuts. At the headers the widened via pad stood 0.1 um below the gate contact, which made a
notch in the Metal1 between them.

## Fix
The small devices' strips run 0.2 um past their active area on the side away from the gate
contact, the stacked pads are 0.4 um square, and the vssf landings on the source strips
continue 0.3 um below them on Metal2. The Metal1 line of every single gate landing is as
wide as the via pad (0.4 um), so the pad no longer sticks out of it. DRC is then clean,
with LVS and the row unchanged (6.57 nA at fast_hot).
