# Metal2 line ends on a Via1

## Failure
The first drawn pb_bias failed KLayout's DRC in 20 places with M2.c1, the Metal2 endcap
enclosure of Via1. Every place was a Metal2 track or stub that ended exactly on the via
that fed it, at a mirror strip, a replica strip or a port stub.

## Cause
The lines were drawn from via centre to via centre with `draw::hline`, which extends a line
by half its width. A 0.26 um line then covers a 0.2 um cut by only 0.03 um at its end,
and the kit asks for 0.05 um at an endcap.

## Fix
Every Metal2 line that ends on a Via1 is drawn 0.1 um past the cut's centre. Lines that
end on a Via2 already had a 0.32 um pad there. DRC is clean after the change, with LVS
and the block's row unchanged.
