# Well junctions inside a level that is about to be drawn

## Failure
The junctions of the drawn wells of pb_input and pb_cmfb sat inside `pb_channel`: the two
wells files were included in its subcircuit, one pb_nwell line a well. The sign-off drops
every line inside a drawn cell's subcircuit, included files too, and simulates its flat
extraction, which has no well-to-substrate junction. Once the channel is drawn, every row of
both parts would run without the 28 junctions of each channel. The buffer's input_current
deck, with pb_channel taken from the cells file as the sign-off does for a drawn macro, holds
0 of the 28, and no check counted them.

## Cause
The junctions were attached at the first level above the leaves, which is the level that is
drawn next. The channel's own wire estimates sat there too, behind `schematic_wires`, with the
estimates between its leaves always on.

## Fix
`spice/pb_channel.sp` holds the channel's connectivity alone, as its LVS compares it. Each
wells file is a subcircuit (`pb_input_wells` with ports vss in1p in1n in2p in2n vsrc,
`pb_cmfb_wells` with ports vss sensep sensen vcm vsrc), and pb_fdda and pb_array4 place one
of each per channel on the channel's ports and on `xchannel.vsrc`, a net of the channel's own
level that its extraction also names. The channel's wire estimates moved to the same two
levels, all of them behind `.if (schematic_wires == 1)`, because the extraction will hold that
wiring and `xchannel.xoutp.cm` exists only in the schematic view.

`tests/decks/test_well_junctions.py` walks the deck that the sign-off simulated, with its
cells, and counts the pb_nwell instances: 28 in the buffer and 112 in the array, against the
wells files' 21 + 7 per channel. The extracted runs of today lose the between-leaf estimates
until the drawn channel brings its own wiring: at tt the closed-loop bandwidth moves from
24.332 to 24.259 kHz and the common-mode margin from 63.31 to 63.60 deg (63.11 to 63.40 deg
in the array). The schematic runs keep every estimate and give the recorded figures.
