* Bulk-driven FD-DDA
.include spice/pb_channel.sp

.subckt pb_fdda in1p in1n in2p in2n sensep sensen outp outn vcm en ibias vdd vss

* bias, its switch, foot switch and bias-valid detector
xbiasctl en ibias ibias_int vbn vbp vrc valid vssb vdd vss pb_biasctl
xreference ibias_int vssb vss pb_reference
xbias ibias_int vbn vbp vbpc vrc vdd vssb vss pb_bias

* the channel, enabled with the bias
xchannel in1p in1n in2p in2n sensep sensen outp outn vcm en en valid vbn vbp vbpc vrc vdd vss pb_channel

* wires inside pb_bias, estimated for its schematic runs (--at schematic_wires=1): vbn to
* every mirror, vbp and vrc to both output stages, vbpc to the input and CMFB cascodes
xwirebiasvbn vbn vss cparasitic C={30f*schematic_wires}
xwirebiasvbp vbp vss cparasitic C={20f*schematic_wires}
xwirebiasvbpc vbpc vss cparasitic C={20f*schematic_wires}
xwirebiasvrc vrc vss cparasitic C={20f*schematic_wires}

* wires between the bias and the channel
xwirevbnfeed vbn vss cparasitic C=20f
xwirevssb vssb vss cparasitic C=20f
.ends
