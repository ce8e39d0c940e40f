* One buffer channel
.include spice/pb_nwell.sp

* wires inside the drawn leaves, estimated for their schematic runs (--at schematic_wires=1)
* The extracted runs leave them at zero, because the extraction holds the drawn wires.
.param schematic_wires=0

.subckt pb_channel in1p in1n in2p in2n sensep sensen outp outn vcm en en_bias valid vbn vbp vbpc vrc vdd vss

* channel switches and clamps
xpower en en_bias valid vbp vsrc vso vssf gca gcb gcc x y vcmfb outp outn vcm vdd vss early enable enable_b release pb_power

* first stage and common-mode feedback
xinput in1p in1n in2p in2n x y gca gcb gcc vcmfb vbn vbpc vsrc vssf vss pb_input
xcmfb sensep sensen vcm vcmfb gcc vbpc vsrc pb_cmfb

* output stages
xoutp x outp vbp vrc vso vdd vssf vss pb_output
xoutn y outn vbp vrc vso vdd vssf vss pb_output

* input-cell and CMFB wells as drawn, written by the layout scripts
.include build/pb_input_wells.sp
.include build/pb_cmfb_wells.sp

* wires inside pb_input: x and y to the output stages, the control nodes local to their
* cells, each input over four wells and 100 um of Metal2
xwirein1p in1p vss cparasitic C={10f*schematic_wires}
xwirein1n in1n vss cparasitic C={10f*schematic_wires}
xwirein2p in2p vss cparasitic C={10f*schematic_wires}
xwirein2n in2n vss cparasitic C={10f*schematic_wires}
xwireinx x vss cparasitic C={15f*schematic_wires}
xwireiny y vss cparasitic C={15f*schematic_wires}
xwiregca gca vss cparasitic C={5f*schematic_wires}
xwiregcb gcb vss cparasitic C={5f*schematic_wires}

* wires inside pb_output: each Rc to Cc link over about 50 um of Metal2 and the Cc top plate edge
* The link node cm is internal to pb_output, so it is reached by its hierarchical name.
xwirecmp xoutp.cm vss cparasitic C={10f*schematic_wires}
xwirecmn xoutn.cm vss cparasitic C={10f*schematic_wires}

* wires inside pb_cmfb: vcmfb to both load pairs, gcc local, each sense input and vcm over
* two wells and 100 um of Metal2
xwirecmfbout vcmfb vss cparasitic C={20f*schematic_wires}
xwirecmfbgcc gcc vss cparasitic C={5f*schematic_wires}
xwiresensep sensep vss cparasitic C={10f*schematic_wires}
xwiresensen sensen vss cparasitic C={10f*schematic_wires}
xwirevcm vcm vss cparasitic C={10f*schematic_wires}

* wires between the channel's blocks, estimated from a 150 x 250 um floor plan: vcmfb and gcc
* run from pb_cmfb to the sink and diode in pb_input's NMOS array, each output over about
* 500 um of Metal2 to the ADC input
xwireoutp outp vss cparasitic C=50f
xwireoutn outn vss cparasitic C=50f
xwirex x vss cparasitic C=20f
xwirey y vss cparasitic C=20f
xwirevbn vbn vss cparasitic C=40f
xwirevsrc vsrc vss cparasitic C=40f
xwirevso vso vss cparasitic C=20f
xwirevssf vssf vss cparasitic C=40f
xwirevcmfb vcmfb vss cparasitic C=10f
xwiregcc gcc vss cparasitic C=10f
.ends
