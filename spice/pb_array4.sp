* Four channels on one bias
.include spice/pb_nwell.sp
.include spice/pb_channel.sp

* input-cell and CMFB wells as drawn, written by the layout scripts
.include build/pb_input_wells.sp
.include build/pb_cmfb_wells.sp

* wire estimates inside the channels, for the schematic runs (--at schematic_wires=1)
.param schematic_wires=0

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

* junctions of each channel's drawn wells
* Attach them here, on nets that the channel's extraction also names (its ports and vsrc),
* because the sign-off drops every line inside a drawn channel.
xinputwells0 vss in1p0 in1n0 in2p0 in2n0 xchannel0.vsrc pb_input_wells
xcmfbwells0 vss sensep0 sensen0 vcm xchannel0.vsrc pb_cmfb_wells
xinputwells1 vss inp1 outp1 outn1 inn1 xchannel1.vsrc pb_input_wells
xcmfbwells1 vss outp1 outn1 vcm xchannel1.vsrc pb_cmfb_wells
xinputwells2 vss inp2 outp2 outn2 inn2 xchannel2.vsrc pb_input_wells
xcmfbwells2 vss outp2 outn2 vcm xchannel2.vsrc pb_cmfb_wells
xinputwells3 vss inp3 outp3 outn3 inn3 xchannel3.vsrc pb_input_wells
xcmfbwells3 vss outp3 outn3 vcm xchannel3.vsrc pb_cmfb_wells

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

* Estimate each channel's wires in the schematic runs only, as pb_fdda does, in its order:
* inside pb_input, inside pb_output, inside pb_cmfb, then between the channel's blocks.
.if (schematic_wires == 1)

* channel 0
xwirein1p0 in1p0 vss cparasitic C=10f
xwirein1n0 in1n0 vss cparasitic C=10f
xwirein2p0 in2p0 vss cparasitic C=10f
xwirein2n0 in2n0 vss cparasitic C=10f
xwireinx0 xchannel0.x vss cparasitic C=15f
xwireiny0 xchannel0.y vss cparasitic C=15f
xwiregca0 xchannel0.gca vss cparasitic C=5f
xwiregcb0 xchannel0.gcb vss cparasitic C=5f
xwirecmp0 xchannel0.xoutp.cm vss cparasitic C=10f
xwirecmn0 xchannel0.xoutn.cm vss cparasitic C=10f
xwirecmfbout0 xchannel0.vcmfb vss cparasitic C=20f
xwirecmfbgcc0 xchannel0.gcc vss cparasitic C=5f
xwiresensep0 sensep0 vss cparasitic C=10f
xwiresensen0 sensen0 vss cparasitic C=10f
xwirevcm0 vcm vss cparasitic C=10f
xwireoutp0 outp0 vss cparasitic C=50f
xwireoutn0 outn0 vss cparasitic C=50f
xwirex0 xchannel0.x vss cparasitic C=20f
xwirey0 xchannel0.y vss cparasitic C=20f
xwirevbn0 vbn vss cparasitic C=40f
xwirevsrc0 xchannel0.vsrc vss cparasitic C=40f
xwirevso0 xchannel0.vso vss cparasitic C=20f
xwirevssf0 xchannel0.vssf vss cparasitic C=40f
xwirevcmfb0 xchannel0.vcmfb vss cparasitic C=10f
xwiregcc0 xchannel0.gcc vss cparasitic C=10f

* channel 1
xwirein1p1 inp1 vss cparasitic C=10f
xwirein1n1 outp1 vss cparasitic C=10f
xwirein2p1 outn1 vss cparasitic C=10f
xwirein2n1 inn1 vss cparasitic C=10f
xwireinx1 xchannel1.x vss cparasitic C=15f
xwireiny1 xchannel1.y vss cparasitic C=15f
xwiregca1 xchannel1.gca vss cparasitic C=5f
xwiregcb1 xchannel1.gcb vss cparasitic C=5f
xwirecmp1 xchannel1.xoutp.cm vss cparasitic C=10f
xwirecmn1 xchannel1.xoutn.cm vss cparasitic C=10f
xwirecmfbout1 xchannel1.vcmfb vss cparasitic C=20f
xwirecmfbgcc1 xchannel1.gcc vss cparasitic C=5f
xwiresensep1 outp1 vss cparasitic C=10f
xwiresensen1 outn1 vss cparasitic C=10f
xwirevcm1 vcm vss cparasitic C=10f
xwireoutp1 outp1 vss cparasitic C=50f
xwireoutn1 outn1 vss cparasitic C=50f
xwirex1 xchannel1.x vss cparasitic C=20f
xwirey1 xchannel1.y vss cparasitic C=20f
xwirevbn1 vbn vss cparasitic C=40f
xwirevsrc1 xchannel1.vsrc vss cparasitic C=40f
xwirevso1 xchannel1.vso vss cparasitic C=20f
xwirevssf1 xchannel1.vssf vss cparasitic C=40f
xwirevcmfb1 xchannel1.vcmfb vss cparasitic C=10f
xwiregcc1 xchannel1.gcc vss cparasitic C=10f

* channel 2
xwirein1p2 inp2 vss cparasitic C=10f
xwirein1n2 outp2 vss cparasitic C=10f
xwirein2p2 outn2 vss cparasitic C=10f
xwirein2n2 inn2 vss cparasitic C=10f
xwireinx2 xchannel2.x vss cparasitic C=15f
xwireiny2 xchannel2.y vss cparasitic C=15f
xwiregca2 xchannel2.gca vss cparasitic C=5f
xwiregcb2 xchannel2.gcb vss cparasitic C=5f
xwirecmp2 xchannel2.xoutp.cm vss cparasitic C=10f
xwirecmn2 xchannel2.xoutn.cm vss cparasitic C=10f
xwirecmfbout2 xchannel2.vcmfb vss cparasitic C=20f
xwirecmfbgcc2 xchannel2.gcc vss cparasitic C=5f
xwiresensep2 outp2 vss cparasitic C=10f
xwiresensen2 outn2 vss cparasitic C=10f
xwirevcm2 vcm vss cparasitic C=10f
xwireoutp2 outp2 vss cparasitic C=50f
xwireoutn2 outn2 vss cparasitic C=50f
xwirex2 xchannel2.x vss cparasitic C=20f
xwirey2 xchannel2.y vss cparasitic C=20f
xwirevbn2 vbn vss cparasitic C=40f
xwirevsrc2 xchannel2.vsrc vss cparasitic C=40f
xwirevso2 xchannel2.vso vss cparasitic C=20f
xwirevssf2 xchannel2.vssf vss cparasitic C=40f
xwirevcmfb2 xchannel2.vcmfb vss cparasitic C=10f
xwiregcc2 xchannel2.gcc vss cparasitic C=10f

* channel 3
xwirein1p3 inp3 vss cparasitic C=10f
xwirein1n3 outp3 vss cparasitic C=10f
xwirein2p3 outn3 vss cparasitic C=10f
xwirein2n3 inn3 vss cparasitic C=10f
xwireinx3 xchannel3.x vss cparasitic C=15f
xwireiny3 xchannel3.y vss cparasitic C=15f
xwiregca3 xchannel3.gca vss cparasitic C=5f
xwiregcb3 xchannel3.gcb vss cparasitic C=5f
xwirecmp3 xchannel3.xoutp.cm vss cparasitic C=10f
xwirecmn3 xchannel3.xoutn.cm vss cparasitic C=10f
xwirecmfbout3 xchannel3.vcmfb vss cparasitic C=20f
xwirecmfbgcc3 xchannel3.gcc vss cparasitic C=5f
xwiresensep3 outp3 vss cparasitic C=10f
xwiresensen3 outn3 vss cparasitic C=10f
xwirevcm3 vcm vss cparasitic C=10f
xwireoutp3 outp3 vss cparasitic C=50f
xwireoutn3 outn3 vss cparasitic C=50f
xwirex3 xchannel3.x vss cparasitic C=20f
xwirey3 xchannel3.y vss cparasitic C=20f
xwirevbn3 vbn vss cparasitic C=40f
xwirevsrc3 xchannel3.vsrc vss cparasitic C=40f
xwirevso3 xchannel3.vso vss cparasitic C=20f
xwirevssf3 xchannel3.vssf vss cparasitic C=40f
xwirevcmfb3 xchannel3.vcmfb vss cparasitic C=10f
xwiregcc3 xchannel3.gcc vss cparasitic C=10f
.endif
.ends
