# Via stack pads and gate landings in the first drawn pb_biasctl

## Failure
The first drawn pb_biasctl matched in LVS but failed KLayout's DRC in 22 places: 11 of M2.d
and two each of M3.d and M4.d (0.144 um2 minimum area), and seven of M1.b (0.18 um Metal1
space or notch). The M1.b places were the drain landing of MEB2, the valid landing of MVA1
and both pads of MKVRC beside its gate line.

## Cause
Every via stack (the landings of early_b and early, valid, ibias_int and both bottom
plates) was drawn with the 0.32 um pad of a single via, so its Metal2, Metal3 and Metal4
islands held 0.1 um2. At MEB2 the early line stood 0.15 um from the drain pad, and at
MVA1 the valid stub ran 0.06 um below the via pad on the same line, which are notches. At
MKVRC the lines from the pads were drawn with `draw::vline`, which reaches half a width past
the pad and so came within 0.16 um of the gate line below.

## Fix
The stacked pads are 0.4 um square. The early line stands 0.8 um right of MEB2's centre, the
valid stub leaves MVA1's drain 0.6 um lower, and MKVRC's source and drain lines are
rectangles that start at the pad's lower edge. DRC is then clean, with LVS unchanged and the
row at 3.36 nA (fast_hot).
