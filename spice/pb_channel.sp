* One buffer channel

.subckt pb_channel in1p in1n in2p in2n sensep sensen outp outn vcm en en_bias valid vbn vbp vbpc vrc vdd vss

* channel switches and clamps
xpower en en_bias valid vbp vsrc vso vssf gca gcb gcc x y vcmfb outp outn vcm vdd vss early enable enable_b release pb_power

* first stage and common-mode feedback
xinput in1p in1n in2p in2n x y gca gcb gcc vcmfb vbn vbpc vsrc vssf vss da1 pb_input
xcmfb sensep sensen vcm vcmfb gcc vbpc vsrc pb_cmfb

* output stages
xoutp x outp vbp vrc vso vdd vssf vss pb_output
xoutn y outn vbp vrc vso vdd vssf vss pb_output
.ends
