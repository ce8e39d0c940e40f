* Four channels on one bias
.include spice/pb_channel.sp

* Channel 0 is an open FD-DDA with its feedback and sense inputs as pins, so that a bench
* can open its loops; channels 1 to 3 are wired as buffers.
.subckt pb_array4 in1p0 in1n0 in2p0 in2n0 sensep0 sensen0 outp0 outn0
+ inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd vss

* shared bias: switch, foot switch, detector, one reference unit a channel
xbiasctl en_bias ibias ibias_int vbn vbp vrc valid vssb vdd vss pb_biasctl
xreference0 ibias_int vssb vss pb_reference
xreference1 ibias_int vssb vss pb_reference
xreference2 ibias_int vssb vss pb_reference
xreference3 ibias_int vssb vss pb_reference
xbias ibias_int vbn vbp vbpc vrc vdd vssb vss pb_bias

* channels
xchannel0 in1p0 in1n0 in2p0 in2n0 sensep0 sensen0 outp0 outn0 vcm en0 en_bias valid vbn vbp vbpc vrc vdd vss pb_channel
xchannel1 inp1 outp1 outn1 inn1 outp1 outn1 outp1 outn1 vcm en1 en_bias valid vbn vbp vbpc vrc vdd vss pb_channel
xchannel2 inp2 outp2 outn2 inn2 outp2 outn2 outp2 outn2 vcm en2 en_bias valid vbn vbp vbpc vrc vdd vss pb_channel
xchannel3 inp3 outp3 outn3 inn3 outp3 outn3 outp3 outn3 vcm en3 en_bias valid vbn vbp vbpc vrc vdd vss pb_channel

* wires inside pb_bias, estimated for its schematic runs (--at schematic_wires=1)
xwirebiasvbn vbn vss cparasitic C={30f*schematic_wires}
xwirebiasvbp vbp vss cparasitic C={20f*schematic_wires}
xwirebiasvbpc vbpc vss cparasitic C={20f*schematic_wires}
xwirebiasvrc vrc vss cparasitic C={20f*schematic_wires}

* shared rails along the array, 600 um of Metal2 each for four 150 um channels
xwirevbn vbn vss cparasitic C=60f
xwirevbp vbp vss cparasitic C=60f
xwirevbpc vbpc vss cparasitic C=60f
xwirevrc vrc vss cparasitic C=60f
xwirevalid valid vss cparasitic C=60f
xwirevcm vcm vss cparasitic C=60f
xwirevssb vssb vss cparasitic C=60f
.ends
