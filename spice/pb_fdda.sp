* Bulk-driven FD-DDA
.include spice/pb_nwell.sp
.include spice/pb_channel.sp

* input-cell and CMFB wells as drawn, written by the layout scripts
.include build/pb_input_wells.sp
.include build/pb_cmfb_wells.sp

* wire estimates inside the channel, for the schematic runs (--at schematic_wires=1)
.param schematic_wires=0

.subckt pb_fdda in1p in1n in2p in2n sensep sensen outp outn vcm en ibias vdd vss

* bias, its switch, foot switch and bias-valid detector
xbiasctl en ibias ibias_int vbn vbp vrc valid vssb vdd vss pb_biasctl
xreference ibias_int vssb vss pb_reference
xbias ibias_int vbn vbp vbpc vrc vdd vssb vss pb_bias

* the channel, enabled with the bias
xchannel in1p in1n in2p in2n sensep sensen outp outn vcm en en valid vbn vbp vbpc vrc vdd vss pb_channel

* junctions of the channel's drawn wells
* Attach them here, on nets that the channel's extraction also names (its ports and vsrc),
* because the sign-off drops every line inside a drawn channel.
xinputwells vss in1p in1n in2p in2n xchannel.vsrc pb_input_wells
xcmfbwells vss sensep sensen vcm xchannel.vsrc pb_cmfb_wells

* wires inside pb_bias, estimated for its schematic runs (--at schematic_wires=1): vbn to
* every mirror, vbp and vrc to both output stages, vbpc to the input and CMFB cascodes
xwirebiasvbn vbn vss cparasitic C={30f*schematic_wires}
xwirebiasvbp vbp vss cparasitic C={20f*schematic_wires}
xwirebiasvbpc vbpc vss cparasitic C={20f*schematic_wires}
xwirebiasvrc vrc vss cparasitic C={20f*schematic_wires}

* wires between the bias and the channel
xwirevbnfeed vbn vss cparasitic C=20f
xwirevssb vssb vss cparasitic C=20f

* Estimate the channel's wires in the schematic runs only, since the drawn channel's extraction
* holds that wiring. Only the schematic view has the node xchannel.xoutp.cm, so no other run may
* name it.
.if (schematic_wires == 1)

* wires inside pb_input: x and y to the output stages, the control nodes local to their
* cells, each input over four wells and 100 um of Metal2
xwirein1p in1p vss cparasitic C=10f
xwirein1n in1n vss cparasitic C=10f
xwirein2p in2p vss cparasitic C=10f
xwirein2n in2n vss cparasitic C=10f
xwireinx xchannel.x vss cparasitic C=15f
xwireiny xchannel.y vss cparasitic C=15f
xwiregca xchannel.gca vss cparasitic C=5f
xwiregcb xchannel.gcb vss cparasitic C=5f

* wires inside pb_output: each Rc to Cc link over about 50 um of Metal2 and the Cc top plate edge
xwirecmp xchannel.xoutp.cm vss cparasitic C=10f
xwirecmn xchannel.xoutn.cm vss cparasitic C=10f

* wires inside pb_cmfb: vcmfb to both load pairs, gcc local, each sense input and vcm over
* two wells and 100 um of Metal2
xwirecmfbout xchannel.vcmfb vss cparasitic C=20f
xwirecmfbgcc xchannel.gcc vss cparasitic C=5f
xwiresensep sensep vss cparasitic C=10f
xwiresensen sensen vss cparasitic C=10f
xwirevcm vcm vss cparasitic C=10f

* wires between the channel's blocks, estimated from a 150 x 250 um floor plan: vcmfb and gcc
* run from pb_cmfb to the sink and diode in pb_input's NMOS array, each output over about
* 500 um of Metal2 to the ADC input
xwireoutp outp vss cparasitic C=50f
xwireoutn outn vss cparasitic C=50f
xwirex xchannel.x vss cparasitic C=20f
xwirey xchannel.y vss cparasitic C=20f
xwirevbn vbn vss cparasitic C=40f
xwirevsrc xchannel.vsrc vss cparasitic C=40f
xwirevso xchannel.vso vss cparasitic C=20f
xwirevssf xchannel.vssf vss cparasitic C=40f
xwirevcmfb xchannel.vcmfb vss cparasitic C=10f
xwiregcc xchannel.gcc vss cparasitic C=10f
.endif
.ends
