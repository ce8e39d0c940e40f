* Bulk-driven FD-DDA

* n-well to substrate junction of a bulk-driven well
* The kit has no figure for this junction and its MOS model has no well diode, so
* the figures below are estimates for an n-well in a lightly doped p-substrate:
* 0.09 fF/um2 bottom, 0.35 fF/um sidewall, 1e-17 A/um2 saturation current.
* Instances scale them by the planned well: area in um2, pj in um.
.model pb_nwell d (is=1e-17 jsw=1e-18 cjo=0.09f cjp=0.35f vj=0.6 m=0.4 php=0.6 mjsw=0.3 n=1.0 eg=1.12 xti=3 rs=300k)

.subckt pb_fdda in1p in1n in2p in2n sensep sensen outp outn vcm en ibias vdd vss

* bias, power-down and sequencing
xbias ibias_int vbn vbp vbpc vrc vdd vssf vss pb_bias
xpower en ibias ibias_int vbn vbp vrc vsrc vssf gca gcb gcc x y vcmfb outp outn vcm vdd vss pb_power

* first stage and common-mode feedback
xinput in1p in1n in2p in2n x y gca gcb vcmfb vbn vbpc vsrc vssf vss pb_input
xcmfb sensep sensen vcm vcmfb gcc vbn vbpc vsrc vssf vss pb_cmfb

* output stages
xoutp x outp vbp vrc vdd vssf vss pb_output
xoutn y outn vbp vrc vdd vssf vss pb_output

* input-cell wells, main device and replica on each input (planned 12 x 25 um each)
dwell1p1 vss in1p pb_nwell area=300 pj=74
dwell1p2 vss in1p pb_nwell area=300 pj=74
dwell1n1 vss in1n pb_nwell area=300 pj=74
dwell1n2 vss in1n pb_nwell area=300 pj=74
dwell2p1 vss in2p pb_nwell area=300 pj=74
dwell2p2 vss in2p pb_nwell area=300 pj=74
dwell2n1 vss in2n pb_nwell area=300 pj=74
dwell2n2 vss in2n pb_nwell area=300 pj=74

* CMFB wells, sense devices and replicas (planned 12 x 13 um each)
dwellsp vss sensep pb_nwell area=156 pj=50
dwellsn vss sensen pb_nwell area=156 pj=50
dwellcm1 vss vcm pb_nwell area=156 pj=50
dwellcm2 vss vcm pb_nwell area=156 pj=50

* wires between blocks, estimated from a 150 x 250 um floor plan
xwirex x vss cparasitic C=20f
xwirey y vss cparasitic C=20f
xwirevbn vbn vss cparasitic C=60f
xwirevsrc vsrc vss cparasitic C=40f
xwirevssf vssf vss cparasitic C=40f
.ends
