# pocketbuffer datasheet

pocketbuffer is a fully differential unity-gain buffer on IHP SG13G2. It sits between a
biopotential front end of 1 MOhm source impedance and the 10 pF sampling capacitors of an ADC
on the same die. It runs from 0.6 V on 0.73 uW, bias current included, and settles within
about 100 us of enable, so the host can power it down between conversions.

The amplifier is a two-stage Miller fully differential difference amplifier (FD-DDA). Its two
input cells and its common-mode feedback cell are bulk-driven pseudo-differential cells
without a tail, on long sg13_lv_pmos devices, each in its own n-well. The inputs drive only
wells, so they draw junction current alone, and the input range is set by the forward bias of
the source-well junctions rather than by a gate headroom. Cell A compares inp with outp and
cell B compares outn with inn, which closes the buffer at a gain of one. Each output is a
class-A stage with a MOS nulling resistor and a 3.3 pF MIM Miller capacitor.

| Block | Contents |
|---|---|
| pb_reference | reference diode, one unit per channel, fed with 40 nA |
| pb_bias | cascoded bias mirror on the reference's vbn, replica of the output driver that sets the nulling resistor's gate |
| pb_input | cells A and B (main devices with cascodes, replicas, 2Ib sinks) and the first-stage NMOS loads, half of them steered by the CMFB |
| pb_cmfb | pseudo-differential CMFB cell sensing outp and outn against vcm |
| pb_output | class-A output stage with Rc and Cc, placed twice |
| pb_biasctl | bias switch, early enable buffer, the bias's own foot switch, bias-valid detector, clamps of vbp and vrc |
| pb_power | a channel's internal enable, header, output-source header, foot switch and the clamps of its own nodes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | signal inputs, 0.35 to 0.45 V each |
| outp, outn | output | outputs into 10 pF each, common mode held to vcm |
| vcm | input | output common-mode reference, 0.40 V |
| ibias | input | bias current, 40 nA into the pin |
| en | input | enable, active high, 0.6 V logic |
| vdd | supply | 0.57 to 0.63 V |
| vss | supply | ground and substrate |

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 0.57 to 0.63 V |
| temperature | 0 to 70 C |
| input voltage, each input | 0.35 to 0.45 V |
| vcm | 0.40 V, the front end's own common mode |
| source impedance | 1 MOhm per input |
| load | 10 pF MIM capacitor per output |
| bias current | 40 nA from a host mirror on vdd |

Each input's well junction is forward-biased by vdd less the input voltage, so an input below
0.35 V raises the input current steeply. vcm must be the front end's own common mode, because
the gain is exactly one only where the input common mode equals vcm (see the gain curve below).

The corners are tt (typical MOS, 0.60 V, 27 C, typical passives), slow_cold (ss, 0.57 V, 0 C,
worst-case passives), slow_hot (ss, 0.57 V, 70 C, worst-case passives) and fast_hot (ff,
0.63 V, 70 C, best-case passives).

## Performance

Each figure is the worst over the corners that its row names, with the corner where it falls.
The columns come from three runs:

- Schematic: `make schematic-figures`, every row's bench with every leaf from its schematic
  and the wire estimates in the levels (`doc/results/schematic.txt`).
- Extracted: the sign-off run of the last `.ci/run` (`signoff run signoff/pocketbuffer.toml`),
  with the drawn channel, pb_biasctl, pb_bias and pb_reference from their capacitance
  extraction and the drawn wells' junctions.
- Model: the Verilog-A model with its parameters from the same corner's block runs, in the
  `model` bench of the sign-off run (bandwidth) and in `make model-records` (gain error and
  THD at 0.40 V and 100 mV amplitude, `doc/results/model/distortion_CORNER.csv`, last run on
  the five extracted leaves before the channel was drawn). The model
  has no mismatch, no noise and no power-down leakage, so those rows are not run on it.

### Normal operation

| Row | Limit | Schematic | Extracted | Model |
|---|---|---|---|---|
| closed-loop bandwidth, 10 pF | at least 10 kHz | 19.4 kHz, slow_cold | 19.6 kHz, slow_cold | 20.3 kHz, slow_hot |
| phase margin, differential loop | at least 50 deg | 78.8 deg, fast_hot | 78.1 deg, fast_hot | not run |
| phase margin, common-mode loop | at least 50 deg | 61.6 deg, fast_hot | 57.6 deg, fast_hot | not run |
| gain error, 1 kHz, 100 mV differential | at most 1 % | 0.58 %, fast_hot | 0.58 %, fast_hot | 0.60 %, fast_hot |
| THD, 1 kHz, 100 mV differential, four corners (limit at tt) | at most -50 dB | -55.7 dB, fast_hot | -55.7 dB, fast_hot | -55.7 dB, fast_hot |
| input current at 0.35 V | at most 1 nA | 0.600 nA, fast_hot | 0.600 nA, fast_hot | not run |
| quiescent power, bias included | at most 1.2 uW | 0.732 uW, tt | 0.732 uW, tt | not run |
| model bandwidth against transistors | at most 15 % | 4.19 %, slow_cold | 3.65 %, slow_cold | |
| output common mode against vcm, inputs at vcm, 30 samples | at most 20 mV | 8.23 mV, fast_hot | 6.50 mV, fast_hot | not run |

The model's bandwidth row compares the model with the transistor buffer in one closed-loop
deck at each corner; its schematic figure is the same bench run with `--schematic --at
schematic_wires=1`. The model's own bandwidth is held to the transistors' limit of 10 kHz at
every corner as a row of the project's own, and so is the output common mode: with the
inputs and vcm at 0.40 V, it stays within 20 mV of vcm over 30 mismatch samples at fast_hot,
the common-mode allowance of the functional checks.

### Power-down, wake and power-up

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| power-down current, vdd, ibias and vcm, 0.63 V | at most 20 nA | 9.23 nA, fast_hot | 9.19 nA, fast_hot |
| wake time to 1 mV after enable | at most 300 us | 94.2 us, slow_cold | 102.3 us, slow_cold |
| wake time in duty cycling, every edge | at most 300 us | 96.0 us, slow_cold | 105.1 us, slow_cold |
| power-up time to 1 mV, 10 us supply ramp | at most 300 us | 99.9 us, slow_cold | 106.1 us, slow_cold |

en closes the bias switch and the foot switches at once. The bias-valid detector then waits
until vbn is within about 80 mV of its final level before it turns on the headers of the input
cells and of the output sources and releases the clamps, so the outputs only move up from vcm.
Most of the wake time is the 40 nA reference charging vbn. After 10 ms of power-down the
wake takes at most 107.5 us (slow_cold, `make wake-long` on the drawn channel,
`doc/results/wake_long.txt`). The duty-cycling row runs four cycles of 100 us off and 400 us on,
with the input's sign swapped while the buffer is off.

### Matching and noise

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| DC CMRR, 0.35 to 0.45 V, worst of 30 samples | at least 30 dB | 38.1 dB, tt | 36.5 dB, tt |
| input offset sigma, 30 samples (stretch) | at most 10 mV | 3.26 mV, tt | 3.40 mV, tt |
| input noise at 1 kHz, source resistors excluded (stretch) | at most 2 uV/rtHz | 1.24 uV/rtHz, tt | 1.24 uV/rtHz, tt |

Over 300 samples at tt on the five extracted leaves (`make mismatch`, not yet repeated on the
drawn channel), every sample ran: the
CMRR is at least 34.4 dB (mean 48.5 dB, every sample at least 30 dB), and the offset sigma is
3.13 mV (worst sample 10.7 mV).

### Supply rejection

A ripple on vdd, with the host's bias mirror on the same rail, reaches the outputs as below
(`make supply-rejection`, `doc/results/supply_rejection.txt`): the bench `supply_rejection`
drives vdd and the host mirror's supply with 1 V of AC, holds both inputs at 0.40 V through
1 MOhm and vcm at 0.40 V, loads each output with 10 pF, and takes the differential and the
common-mode output over 30 mismatch samples at each corner, on the drawn channel. The
differential figure rests on mismatch alone, since the two halves are symmetric; the
common-mode figure is set by the common-mode loop's gain.

| Corner | Differential, 50 Hz, worst (mean) | Differential, 1 kHz, worst (mean) | Common mode, 50 Hz, worst to best | Common mode, 1 kHz, worst to best |
|---|---|---|---|---|
| tt | 46.8 dB (58.6 dB) | 46.8 dB (57.4 dB) | 29.7 to 32.0 dB | 29.7 to 32.0 dB |
| slow_cold | 40.7 dB (58.0 dB) | 40.7 dB (57.5 dB) | 24.5 to 27.3 dB | 24.5 to 27.3 dB |
| slow_hot | 46.4 dB (57.8 dB) | 46.4 dB (57.5 dB) | 26.7 to 28.4 dB | 26.7 to 28.4 dB |
| fast_hot | 45.4 dB (55.9 dB) | 45.4 dB (55.7 dB) | 32.6 to 37.2 dB | 32.6 to 37.2 dB |

The specification holds no row on supply rejection. A user on a shared 0.6 V rail should
expect at least about 40 dB differential and 24 dB common mode: 1 mV of ripple on vdd moves
the differential output by up to 9 uV (slow_cold, the worst sample) and the output common
mode by up to 60 uV, which a differential ADC sees only through its own common-mode rejection.

## Four-channel variant

`pocketbuffer_x4` places four channels beside one shared bias. Each channel is the single
buffer's pb_power, pb_input, pb_cmfb and two pb_output, and the bias (pb_biasctl, pb_bias and
one pb_reference unit per channel) is built once.

```
  ibias, 160 nA --> pb_biasctl --> 4 x pb_reference, pb_bias --> vbn, vbp, vbpc, vrc
  en_bias ------/              \--> valid
                                        |  shared rails and valid to every channel
         +------------------+-----------+------+------------------+
  en0 -> | channel 0        |  en1 -> channel 1 |  en2 -> channel 2 |  en3 -> channel 3
  inp0, inn0 -> outp0, outn0   ...                                    inp3, inn3 -> outp3, outn3
                              vcm shared by every channel
```

| Pin | Direction | Function |
|---|---|---|
| inp0 to inp3, inn0 to inn3 | input | channel inputs, 0.35 to 0.45 V each |
| outp0 to outp3, outn0 to outn3 | output | channel outputs into 10 pF each |
| vcm | input | output common-mode reference, 0.40 V, shared |
| ibias | input | bias current, 40 nA per channel (160 nA) into the pin |
| en_bias | input | enable of the shared bias, active high |
| en0 to en3 | input | channel enables, active high |
| vdd, vss | supply | 0.57 to 0.63 V, ground and substrate |

| Mode | en_bias | Channel enable | Channel | Figure |
|---|---|---|---|---|
| running | high | high | amplifies | 0.696 uW per channel, tt |
| bias standby | high | low | off, clamped, bias valid | 70.3 nA per channel at fast_hot, wakes in 71.1 us (slow_cold) |
| full power-down | low | any | off, bias off | 6.74 nA per channel at fast_hot, wakes in 119.7 us (slow_cold) |

A channel in bias standby has its header, its output-source header and its foot switch open,
and its nodes clamped to its own rails, so it draws nothing from the shared bias rails. The
standby current is that of the shared bias alone, divided by four. A channel enabled while
en_bias is low stays off, because its internal enable is the AND of its enable and bias valid,
and its early enable, which closes its foot switch, the AND of its enable and en_bias. The
power-down figure is taken with every channel enable high, the state that draws most.

The figures are from the sign-off run of the last `.ci/run` (`signoff run
signoff/pocketbuffer_x4.toml`), with four drawn channels and the drawn bias from their
capacitance extraction. Channel 0 is measured with its neighbours in the state
that loads it most, and vcm is driven through 100 kOhm.

| Row | Limit | Figure |
|---|---|---|
| closed-loop bandwidth, the others enabled | at least 10 kHz | 20.0 kHz, slow_cold |
| phase margin, differential loop, the others in standby | at least 50 deg | 78.0 deg, fast_hot |
| phase margin, common-mode loop, the others in standby | at least 50 deg | 57.5 deg, fast_hot |
| wake from full power-down, four channels together | at most 300 us | 119.7 us, slow_cold |
| power-down current per channel, 0.63 V, every channel enable high | at most 20 nA | 6.74 nA, fast_hot |
| quiescent power per channel, bias included | at most 1.2 uW | 0.696 uW, tt |
| wake from bias standby | at most 300 us | 71.1 us, slow_cold |
| crosstalk at 1 kHz from a full-scale tone on channel 0 | at most -60 dB | below -170 dB, tt and slow_hot |
| running channels' deviation while channel 0 switches twice, channels 1 and 2 at +100 and -100 mV, channel 3 in standby | at most 1 mV | 0.62 mV, slow_cold |

The last three rows are the project's own, and so is a fourth that holds the common-mode
margin at fast_hot alone, the row that the vrc clamp fault is aimed at. The crosstalk row is a nominal run, in which the
symmetric channels couple only at even harmonics of the tone, so its figure is the
simulator's rounding and not a measure of mismatch. Over 8 mismatch samples at tt and
slow_hot (`make array-samples`, last run on the five extracted leaves) every sample met both
rows: crosstalk at most -154.5 dB and the deviation at most 0.65 mV (slow_hot). While channel
0 wakes and returns to standby, with channels 1 and 2 running at +100 and -100 mV and channel 3
in standby, vcm through 100 kOhm moves by at most 18.2 mV (slow_cold), and
the running channels' differential outputs stay within 0.62 mV.

## Curves

![Closed-loop response](plots/closed_loop.png)

The closed-loop response at each corner, from the sign-off run of the last `.ci/run`, on the
drawn channel.

![Differential loop gain](plots/loop_dm.png)
![Common-mode loop gain](plots/loop_cm.png)

Loop gain and phase of the differential and common-mode loops, each opened at the outputs of
pb_fdda, from the sign-off run.

![CMRR over 300 samples](plots/cmrr_histogram.png)

The DC CMRR over 300 mismatch samples at tt (`make mismatch`).

![Wake](plots/wake.png)
![Power-up](plots/powerup.png)

Wake from power-down with the inputs at 0.45 and 0.35 V, and power-up from a 10 us supply
ramp with en high, from the sign-off run.

![Gain error against input common mode](plots/gain_cm.png)

The gain error against the input common mode, with the outputs held to vcm = 0.40 V, from the
model records (`make model-records`). The gain follows the ratio of the body transconductance
at the input bulks to that at the feedback bulks, so it is above one below vcm and below one
above it.

The plots are drawn by `tools/plot_datasheet.py` (`make datasheet-plots`) from the runs'
own output files.

## Layout

Every leaf is drawn in Magic by the scripts in `layout/`, and one channel (pb_power, pb_input,
pb_cmfb and two pb_output) is drawn as one macro over them. Each drawn cell is signed off on
its own by `signoff run signoff/CELL.toml` (DRC with the kit's deck, LVS with Magic and
Netgen, and its locked row on its capacitance extraction), each SIGNOFF PASS. `make rules`
finds no LU.b or wide-spacing violation in any of them (`doc/results/rules.txt`).

| Cell | Area | DRC | LVS | Locked row | Figure |
|---|---|---|---|---|---|
| pb_input | 14 755 um2 | clean | matched | input current at 0.35 V, at most 1 nA | 0.616 nA, fast_hot |
| pb_cmfb | 1 733 um2 | clean | matched | largest of the sensep, sensen and vcm currents at 0.35 V, at most 1 nA | 0.317 nA (vcm), fast_hot |
| pb_output, placed twice | 4 001 um2 | clean | matched | transconductance at the balanced point, at least 1.8 uS | 3.49 uS, fast_hot |
| pb_power | 1 333 um2 | clean | matched | current with the channel's enable low, at most 20 nA | 6.57 nA, fast_hot |
| pb_bias | 2 342 um2 | clean | matched | settling of vbn, vbp, vbpc and vrc to 1 mV after 160 nA switches on, at most 300 us | 262.8 us (vrc), slow_cold |
| pb_reference, one unit a channel | 546 um2 | clean | matched | unit voltage at 40 nA, at most 0.45 V | 0.249 V, slow_cold |
| pb_biasctl | 973 um2 | clean | matched | current with en_bias low, at most 20 nA | 3.36 nA, fast_hot |
| pb_channel | 60 074 um2 | clean | matched | current with en and en_bias low, at most 20 nA | 5.19 nA, fast_hot |

One buffer is the drawn channel (339.4 x 177 um) beside pb_biasctl, pb_bias and one
pb_reference, about 64 000 um2 before the wiring between the bias and the channel. Two
channels abut side by side with their shared tracks joined and pass the kit's DRC deck with no
violation (`make abut`).

![pb_channel layout](plots/pb_channel_layout.png)

pb_channel: pb_input on the vertical axis with pb_cmfb below and pb_power above it, one
pb_output on each side, the right one mirrored, the shared nets on Metal4 tracks along the
bottom and top edges, and the vertical runs on Metal5 in the gaps beside pb_input.

![pb_power layout](plots/pb_power_layout.png)
![pb_biasctl layout](plots/pb_biasctl_layout.png)

pb_power and pb_biasctl: an NMOS row on a substrate tie and a PMOS row in one n-well on vdd,
with their delay capacitors, and in pb_biasctl the detector's four unit fingers in one row
between dummies.

![pb_input layout](plots/pb_input_layout.png)

pb_input: the sixteen bulk-driven PMOS units (10/10 um) in a common-centroid array of two
rows, each in its own n-well tapped on its input, above 144 NMOS unit fingers (2.5/10 um)
of the sinks, the steered loads and the CMFB's sink and diode in interdigitated rows.

![pb_cmfb layout](plots/pb_cmfb_layout.png)

pb_cmfb: the sense pair and the two replicas in one common-centroid row between dummies, each
in its own n-well, with the two cascodes in a shared well below.

![pb_output layout](plots/pb_output_layout.png)

pb_output: Cc, one 47 x 47 um MIM capacitor, beside the output source, the driver and the
triode Rc stack.

![pb_bias layout](plots/pb_bias_layout.png)
![pb_reference layout](plots/pb_reference_layout.png)

pb_bias with its mirror devices in the 2.5/10 um unit finger, interdigitated, and one
pb_reference unit, whose rails run from edge to edge so that four units abut in a row.

The pictures are drawn from the built GDS by `tools/plot_layout.py` (`make layout-png`).

## Schematics

The seven leaves as drawn in xschem, exported by `make schematic-png`.

![pb_input](plots/pb_input_schematic.png)
![pb_cmfb](plots/pb_cmfb_schematic.png)
![pb_output](plots/pb_output_schematic.png)
![pb_reference](plots/pb_reference_schematic.png)
![pb_bias](plots/pb_bias_schematic.png)
![pb_biasctl](plots/pb_biasctl_schematic.png)
![pb_power](plots/pb_power_schematic.png)

## Using the buffer

The buffer is the SPICE subcircuit `pocketbuffer` in `spice/pocketbuffer.sp`, with the pins
in the order inp, inn, outp, outn, vcm, en, ibias, vdd, vss. It needs `spice/pb_fdda.sp`
(which includes `spice/pb_channel.sp` and `spice/pb_nwell.sp`), the leaf netlists that `make`
writes into `build/` and the drawn wells' junctions in `build/pb_input_wells.sp` and
`build/pb_cmfb_wells.sp`, which `make layout` writes. The Verilog-A model has the same pins as `pocketbuffer_model` in
`spice/pocketbuffer_model.sp`, after `make model` has compiled `build/pocketbuffer.osdi`.
Its equations and fitted parameters are described in `doc/model.md`.

The four-channel array is `pocketbuffer_x4` in `spice/pocketbuffer_x4.sp`, with the pins in
the order inp0 to inp3, inn0 to inn3, outp0 to outp3, outn0 to outn3, vcm, ibias, en_bias, en0
to en3, vdd, vss. It needs `spice/pb_array4.sp` and the same leaf netlists.

To place the buffer in a schematic of your own, use the xschem symbol
`schematics/pocketbuffer.sym`, whose netlist line calls `pocketbuffer`. The testbench
`schematics/pocketbuffer_tb.sch` shows it with 1 MOhm sources and 10 pF loads (`make
example`).

## Open items

Every row of the specification is met. `signoff/pending` lists one part of the plan not
built yet, under a key of the project's own: the four-channel array is not drawn as a macro,
so the wiring between its four drawn channels and the drawn bias is still an estimate.
