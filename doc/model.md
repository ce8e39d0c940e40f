# Verilog-A model of the buffer

The model in `model/pocketbuffer.va` is the FD-DDA written as its equations, with every
parameter measured on the blocks at the corner where it is used. `make model` compiles it
with OpenVAF into `build/pocketbuffer.osdi`, which `[spice] osdi` in
`signoff/pocketbuffer.toml` loads into every ngspice run. The SPICE subcircuit
`pocketbuffer_model` in `spice/pocketbuffer_model.sp` has the pins of `pocketbuffer` and wires
the feedback the same way: cell A compares inp with outp, cell B compares outn with inn, and
the CMFB senses outp and outn.

## Equations

Each bulk-driven cell is a pair of main devices that mirror two replicas, and the replicas
share the cell's sink. With g(v) the current law of one device against its bulk voltage, cell A
puts 2 Ib g(in1p) / (g(in1p) + g(in1n)) into x and the rest into y. Cell B does the same with
in2p (to x) and in2n (to y). The model takes ln g as a cubic in the bulk voltage less 0.40 V,
so the body transconductance over current (the slope) changes with forward bias. This is what
makes the gain move with input common mode. Outside the swept span of +-0.1 V the cubic is
continued along its tangent.

| Part | Model | Parameters |
|---|---|---|
| input cells | the law above, per cell | ib_a, ib_b, la1 to la3, lb1 to lb3, vlaw, span |
| first-stage loads | fixed current, conductance at x and y, steered part exponential in vcmfb | ix0, vx0, gox, ist0, gst |
| CMFB | each sense device ln g law against its bulk less vcm, into a diode exponential in vcmfb | is0, lc1 to lc3, id0, gd, vfb0 |
| output stages | source current, driver exponential in x, output conductance | i2, gm2, go2, vo0 |
| compensation | Rc from x to a middle node, Cc from there to the output | rc, cc |
| nodes | capacitance of x and y, vcmfb, outputs, inputs, sense pins and vcm | cx, cfb, cout, cin, csense, cvcm |
| input current | source-well forward current, exponential in the input voltage | iin0, kin |
| bias and supply | reference diode on ibias, the remaining branches from vdd | iref, vref0, vslope, iaux |
| enable | state s with ds/dt = (en - s) / tau, scaling every stage current and releasing the clamps | tau, gclamp |

Every exponential is continued as a straight line above an argument of 20, so that Newton
steps far from the solution stay finite. tau is the vbn node capacitance times vbn over the
reference current, that is, the time the 40 nA reference takes to charge vbn from zero. gclamp,
the on-conductance of the power-down clamps, is the only parameter that is not measured.

## Fitting bench

The command bench `model` (`python3 -m pbmodel`) runs through the corner's sign-off header and
netlist, with each drawn leaf from its own capacitance extraction, and simulates the
blocks alone:

1. pb_bias with one pb_reference unit on the bench's host reference gives vbn, vbp, vbpc and
   vrc. One pb_output with its output held at vcm has its input swept, which gives the
   balancing input level vx0, the source current and gm2.
2. pb_output at vx0 gives go2 and, from the admittances at 20 kHz, Rc, Cc and its own node
   capacitances. pb_input with x and y at vx0 has vcmfb swept to find the level vfb0 that
   balances x, and pb_cmfb with the vcmfb diode in pb_input has the diode node swept. Then in1p and in2p are each swept with
   every other input at vcm.
3. At vfb0, a copy of pb_input with its PMOS off (vsrc, gca and gcb at the control level)
   gives the sink and load currents, and with them the main-device current of each cell.
   The sweeps of step 2 then give each cell's law. The admittance of each node, with the
   well junctions and wires that pb_fdda adds, gives its capacitance.

The bench then runs the transistor buffer and the model in one closed-loop AC deck, each with
its own 1 MOhm sources and 10 pF loads, and prints the fitted parameters, both bandwidths and
`bw_err_pct`, the unsigned bandwidth error in percent. One corner takes 14 to 18 s.

Because each parameter is read from the blocks, a wrong finger count in a block moves the
model with it. A sink of cell A that is one unit short lowers ib_a and sets delta, and a wrong
reference diode moves vbn and every current.

## Results

The `model` bench of the sign-off run of the last `.ci/run`, with the drawn channel under the
transistor buffer and each drawn leaf extracted under the block runs:

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 24.31 kHz | 24.66 kHz | 1.46 % |
| slow_cold | 19.57 kHz | 20.28 kHz | 3.65 % |
| slow_hot | 19.92 kHz | 20.28 kHz | 1.82 % |
| fast_hot | 27.18 kHz | 27.89 kHz | 2.59 % |

The block runs place each leaf alone, so the wiring between the leaves, which the drawn
channel holds, is not in the model's node capacitances. The bandwidth error stays within
3.7 % all the same.

Fitted at tt:

| Parameter | Value |
|---|---|
| gm of one input device, cells A and B | 0.474 uS each, delta below 1e-6 |
| gmb over Id at 0.40 V | 5.84 /V |
| main-device current | 81.2 nA |
| output conductance at x | 36.6 nS |
| driver gm, output conductance | 4.17 uS, 92.1 nS |
| Cc, Rc | 3.33 pF, 623 kOhm (2.60 over gm2) |
| capacitance at x, at each input | 355 fF, 1228 fF |

`make model-follow` runs the transistors' follow record on the drawn channel and the model at input common
modes of 0.36 and 0.44 V at each corner, into `doc/results/model_follow.txt`. Over the four
corners and both common modes the model's gain error is within 0.28 points of the
transistors' (2.11 to 3.81 %) and its THD within 0.91 dB (-55.8 to -59.2 dB). At tt the
model gives 3.43 % against 3.16 % and 2.41 % against 2.60 %, and -57.0 dB against -56.4 dB
and -57.4 dB against -57.6 dB.

`make model-records` writes the records that are too long for the transistors, at each
corner, into `doc/results/model/`: gain error against input common mode from 0.35 to 0.45 V
(`gain_cm_CORNER.csv`), THD against amplitude at 0.36 and 0.40 V (`distortion_CORNER.csv`)
and the harmonics of 64 full-scale cycles (`spectrum_CORNER.csv`, levels in dBc at each
multiple of 1 kHz up to 20 kHz). The whole spectrum of each corner stays in
`build/model_spectrum_CORNER.csv`. It also writes `build/model_gain_cm.csv`, with the columns corner, vic_v and gain_error_pct (signed, in
percent) after one comment line, for the datasheet.

From the records, the model's gain error falls from 3.8 to 4.4 % at an input common mode of
0.35 V to -2.4 to -4.3 % at 0.45 V, through zero within 0.60 % of 0.40 V at every corner.
The THD grows by about 40 dB a decade of amplitude, as a third harmonic from the common-mode
ripple should: at 0.40 V and tt it is -84.9 dB at 20 mV, -57.2 dB at 100 mV and -46.8 dB at
200 mV. The third harmonic is the only one above -95 dBc in the long run (-57.2 dBc at tt,
-55.7 dBc at fast_hot).
