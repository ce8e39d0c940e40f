* Bulk-driven FD-DDA

* n-well to substrate junction of a bulk-driven well
* The kit has no figure for this junction and its MOS model has no well diode, so
* the figures below are estimates for an n-well in a lightly doped p-substrate:
* 0.09 fF/um2 bottom, 0.35 fF/um sidewall, 1e-17 A/um2 and 1e-18 A/um saturation current.
* Instances scale them by the well: area in um2, pj in um.
* Take the capacitance as a linear capacitor at the wells' 0.40 V reverse bias (0.073 fF/um2,
* 0.300 fF/um). Inside the diode it entered ngspice's convergence test with a 1 pA tolerance,
* and transients stopped with 'timestep too small' at an enable edge.
* Fold the sidewall leakage into the area term (1e-18 A/um is 0.1 um of bottom), because the
* diode's own sidewall current made the operating point of vsrc end in NaN at slow_cold.
.model pb_nwell_dc d (is=1e-17 n=1.0 eg=1.12 xti=3)
.subckt pb_nwell sub well area=1 pj=1
dj sub well pb_nwell_dc area={area + 0.1 * pj}
cj well sub {area * 0.0734f + pj * 0.300f}
.ends

* wires inside pb_input, estimated for its schematic runs (--at schematic_wires=1)
* The extracted runs leave them at zero, because the extraction holds the drawn wires.
.param schematic_wires=0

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

* input-cell wells as drawn, written by the layout script
.include build/pb_input_wells.sp

* CMFB wells, sense devices and replicas (planned 12 x 13 um each)
xwellsp vss sensep pb_nwell area=156 pj=50
xwellsn vss sensen pb_nwell area=156 pj=50
xwellcm1 vss vcm pb_nwell area=156 pj=50
xwellcm2 vss vcm pb_nwell area=156 pj=50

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

* wires between blocks, estimated from a 150 x 250 um floor plan
xwirex x vss cparasitic C=20f
xwirey y vss cparasitic C=20f
xwirevbn vbn vss cparasitic C=60f
xwirevsrc vsrc vss cparasitic C=40f
xwirevssf vssf vss cparasitic C=40f
.ends
