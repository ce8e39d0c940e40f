# pocketbuffer

pocketbuffer is a fully differential unity-gain buffer on IHP SG13G2. It drives the 10 pF
sampling capacitors of an ADC from a biopotential front end of 1 MOhm source impedance,
runs from 0.6 V on less than 1.2 uW including its bias current, and wakes from power-down
within 300 us, so the host can duty-cycle it between conversions.

`pocketbuffer_x4` places four such channels beside one shared bias, for a chip that
digitises several leads. Each channel has its own enable, and the bias has one of its own, so
a channel can sit in bias standby and wake within tens of microseconds without recharging
the bias.

The amplifier is a two-stage Miller fully differential difference amplifier (FD-DDA). Its
two input cells and its common-mode feedback cell are bulk-driven pseudo-differential cells
without a tail, each device in its own n-well, so the inputs draw only junction current.
Cell A compares inp with outp and cell B compares outn with inn, which closes the buffer at
a gain of one. Each output is a class-A stage with a MOS nulling resistor and a MIM Miller
capacitor.

```
            1M          pb_input                         pb_output (two)
  inp  ----/\/\---- in1p -> cell A -+--> x ---> Rc, Cc, class A ---+---> outp  10p
  outp ------------ in1n ->         |                              |
  outn ------------ in2p -> cell B -+--> y ---> Rc, Cc, class A ---+---> outn  10p
  inn  ----/\/\---- in2n ->   loads steered by vcmfb <-- pb_cmfb <-- outp, outn, vcm

  ibias --> pb_biasctl bias switch --> pb_reference, pb_bias --> vbn, vbp, vbpc, vrc
  en -----> pb_biasctl: enable buffer, bias foot switch, bias-valid detector, vbp and vrc clamps
        --> pb_power: internal enable, headers (vdd to vsrc, vdd to the output sources),
            foot switch (vssf to vss), clamps of the channel's own nodes
```

The single buffer is one channel (pb_power, pb_input, pb_cmfb and two pb_output, in the
hand-written `pb_channel`) beside one shared bias (pb_biasctl, one pb_reference unit and
pb_bias), with en driving both the bias enable and the channel enable.

## Layout of pb_input

![pb_input as drawn](doc/plots/pb_input_layout.png)

pb_input, the two input cells with their cascodes, sinks and loads, is drawn in Magic by
`layout/pb_input.tcl` (`make layout`, 14 755 um2). Above, the sixteen bulk-driven PMOS units
(10/10 um, two for each main device and replica) stand in a common-centroid array of two
rows, each unit in its own n-well with its tap on its input, so each main device shares its
centroid with its pair partner and its replica, and cell A with cell B; a dummy in a well on
vsrc closes each row end. The four cascodes share one well at vsrc. Below, the NMOS sinks and
loads are 144 unit fingers of 2.5/10 um in interdigitated rows, the two sinks sharing a centroid
and the x and y loads sharing one, with dummies at the row ends and substrate ties in stripes
and columns. The CMFB cell's replica sink (two fingers a level, four levels) has a row of its
own at the centre of the sinks, and the vcmfb diode (one finger a level, two levels) a short
row beside the steered loads, so both stay in the arrays whose ratios they set. The inputs, x and y run in mirrored tracks. The picture is rendered from the built
GDS by `tools/plot_layout.py` (`make layout-png`).

Read back from the extraction: each bulk-driven unit has a source junction of 3.4 um2 and
20.68 um, the same as the schematic's two-unit devices (6.8 um2, 41.36 um); each drawn well
is 149.1 um2 with 48.8 um of perimeter, whose junction (25.6 fF) the layout script writes into
`build/pb_input_wells.sp` for pb_fdda to include. The extracted wiring and device capacitance
is 103 to 105 fF on each input, 93 fF on x and y and 272 fF on gca and gcb (summed from the
extracted netlist of `signoff run signoff/pocketbuffer.toml`). Magic's extraction counts poly
over a well as poly-to-well capacitance, about 35 fF of each input's figure, so the input pole
it gives is somewhat pessimistic.

`signoff run signoff/pb_input.toml` signs the drawn cell off on its own: DRC clean, LVS
matched, and the input current of the cell alone at 0.35 V through 1 MOhm, 0.616 nA against
1 nA at fast_hot (SIGNOFF PASS). `make rules` measures LU.b (every N+ area outside a well within
20 um of a substrate tie) and the wide-line spacing rules on the built GDS with the project's
own scripts: 0 violations in 144 N+ areas and in 6 spacing rules.

## Layout of pb_cmfb

pb_cmfb, the CMFB cell's sense devices, replicas and cascodes, is drawn by `layout/pb_cmfb.tcl`
(1 733 um2, 82.9 x 20.9 um). The four bulk-driven units (10/10 um) stand in one
common-centroid row, dummy, MP, MRP, MRN, MN, dummy, each in its own n-well with its tap on
its bulk net (sensep, vcm, vcm, sensen), so the sense pair and the replica pair share one
centroid. The dummies' wells are on vsrc, as in pb_input. Both cascodes share a well at vsrc
below the row. The replicas' sink and the vcmfb diode are drawn in pb_input's NMOS array, so
gcc and vcmfb are ports that run to it.

Each drawn well of the cell is 149.1 um2 with 48.8 um of perimeter (planned at 156 um2 and
50 um), and the script writes one junction per well, the three on vsrc included, into
`build/pb_cmfb_wells.sp` for pb_channel to include. `signoff run signoff/pb_cmfb.toml` signs
the cell off on its own: DRC clean, LVS matched, and the largest current drawn by sensep,
sensen and vcm of the cell alone at 0.35 V through 1 MOhm, 0.317 nA (vcm, two wells) against
1 nA at fast_hot (SIGNOFF PASS). The cell holds no N+ outside its wells, so `make rules` runs
LU.b on it with `--no-nplus`, and the wide-line spacing rules find 0 violations.

## Layout of pb_output

pb_output, one class-A output stage, is drawn in Magic by `layout/pb_output.tcl` (4 001 um2,
83 x 48.2 um) and placed twice by the level above. Cc is one 47 x 47 um cap_cmim on the left,
its Metal5 bottom plate on out and its TopMetal1 top plate on cm, joined to the Rc stack through
a TopVia1 and a Metal5 island beside the plate. The devices stand in a column on its right: the
ten-finger source on top, the driver below it and the three Rc devices in a row at the bottom,
each in its own guard ring. The routing runs on Metal3 and Metal4 only, so it stays clear of the
gencells' Metal2 strips. Every port except in, vss and vdd is labelled on the right edge.

`signoff run signoff/pb_output.toml` signs the drawn cell off on its own: DRC clean, LVS matched,
and the transconductance of the stage alone at its balanced point (out at 0.40 V, 10 pF load),
3.49 uS against 1.8 uS at fast_hot (SIGNOFF PASS).

| Corner | gm |
|---|---|
| tt | 4.05 uS |
| slow_cold | 4.40 uS |
| slow_hot | 3.52 uS |
| fast_hot | 3.49 uS |

## Layout of the bias

pb_bias and pb_reference are drawn by `layout/pb_bias.tcl` (2 342 um2) and
`layout/pb_reference.tcl` (546 um2). The NMOS mirror devices of pb_bias use the 2.5/10 um
unit finger of the sinks and loads, because their ratio to the reference sets every stage
current. Each level of the vbp mirror (two fingers) and of the vbpc mirror (one finger)
shares a row, in the order P B P between dummies, and the four levels are stacked with
substrate ties above and below. The driver replica (ten 3/10 um devices, the output
driver's size) runs in two rows under the mirror, with the Rc replica and the pass beside
it, and the PMOS diodes and the vbpc chain share one well on vdd above the mirror.

pb_reference is one reference unit, four levels of two unit fingers in one row (levels 1 2
3 4 4 3 2 1) between dummies. ibias_int, vssf and the vss ties run from edge to edge, so that
the four-channel array can abut four units in a row.

| Cell | Row | Limit | Figure |
|---|---|---|---|
| pb_bias | settling of vbn, vbp, vbpc and vrc to 1 mV after 160 nA switches on, four channels' gates | at most 300 us | 262.8 us, slow_cold |
| pb_reference | unit voltage at 40 nA | at most 0.45 V | 0.249 V, slow_cold |

`signoff run signoff/pb_bias.toml` and `signoff run signoff/pb_reference.toml` each give
SIGNOFF PASS (DRC clean, LVS matched, the row met). The bias testbench feeds four reference
units from four host mirrors through a MOS switch like the bias switch of pb_biasctl, and
loads each rail with devices of the same gate area as the four channels' gates on it.

Both parts now simulate pb_bias and pb_reference from their extractions. With them, the
buffer gives 24.3 kHz of closed-loop bandwidth, 83.5 us of wake, 79.7 us of power-up,
0.732 uW of quiescent power and 24.7 kHz of model bandwidth at tt, and 105.6 us of wake at
slow_cold. The array wakes in 109.2 us from full power-down and in 63.1 us from bias standby
at slow_cold. The Results tables below were recorded with these two leaves from their
schematics.

## Results

The limits are those of the specification. Each figure is the worst over the four corners, or
over the corners that its row names where it names fewer, with the corner where it falls.
The schematic column is `make schematic-figures` (`signoff sim signoff/pocketbuffer.toml BENCH
--schematic --at schematic_wires=1`, pb_input from its schematic with its wire estimates in
pb_channel), recorded in `doc/results/schematic.txt`. The extracted column is `signoff run
signoff/pocketbuffer.toml`, with pb_input from its capacitance extraction and the drawn wells'
junctions; the other blocks are schematics in both columns. The model column is the
Verilog-A model, with its parameters measured on the blocks at the same corner: the bandwidth
comes from the `model` bench of the sign-off run, and the gain error and THD at 0.40 V from
`make model-records`. [The datasheet](doc/datasheet.md) gives the same table with the curves.

| Row | Limit | Schematic | Extracted | Model |
|---|---|---|---|---|
| closed-loop bandwidth | at least 10 kHz | 19.4 kHz, slow_cold | 19.6 kHz, slow_cold | 20.3 kHz, slow_hot |
| phase margin, differential loop | at least 50 deg | 78.8 deg, fast_hot | 78.3 deg, fast_hot | not run |
| phase margin, common-mode loop | at least 50 deg | 61.7 deg, fast_hot | 58.1 deg, fast_hot | not run |
| DC CMRR, worst of 30 samples | at least 30 dB | 36.7 dB, tt | 35.1 dB, tt | not run |
| wake time to 1 mV | at most 300 us | 97.2 us, slow_cold | 104.9 us, slow_cold | not run |
| wake time in duty cycling, every edge | at most 300 us | 97.1 us, slow_cold | 107.0 us, slow_cold | not run |
| input current at 0.35 V | at most 1 nA | 0.600 nA, fast_hot | 0.600 nA, fast_hot | not run |
| power-down current | at most 20 nA | 9.43 nA, fast_hot | 9.42 nA, fast_hot | not run |
| quiescent power | at most 1.2 uW | 0.732 uW, tt | 0.732 uW, tt | not run |
| gain error, 1 kHz full scale | at most 1 % | 0.58 %, fast_hot | 0.58 %, fast_hot | 0.59 %, fast_hot |
| THD, 1 kHz full scale | at most -50 dB | -57.1 dB, tt | -57.1 dB, tt | -57.2 dB, tt |
| power-up time to 1 mV | at most 300 us | 100.4 us, slow_cold | 108.8 us, slow_cold | not run |
| model against transistors, bandwidth | at most 15 % | 4.21 %, slow_cold | 3.86 %, slow_cold | |
| input noise at 1 kHz (stretch) | at most 2 uV/rtHz | 1.24 uV/rtHz, tt | 1.24 uV/rtHz, tt | not run |
| offset sigma, 30 samples (stretch) | at most 10 mV | 2.89 mV, tt | 2.74 mV, tt | not run |

The agreement row compares the model with the transistor buffer in one closed-loop deck at
each corner, so its schematic and extracted figures differ only in the input stage under the
transistors. Two rows are the project's own. The model's own bandwidth must be at least
10 kHz at every corner, like the transistors' (20.2 kHz at slow_hot with the schematic input stage under
the block runs, 20.3 kHz at slow_hot with the extracted one). The duty-cycle row runs four
cycles of 100 us off and 400 us on in the bench `duty`, with the input's sign swapped while
the buffer is off, and takes the longest settling to 1 mV after any enable edge.

Mismatch beyond the sign-off's 30 samples, `make mismatch` (300 samples at tt on the extracted
core, `doc/results/mismatch.txt`): every sample ran. CMRR worst 34.2 dB (sample 99), mean
48.5 dB, sigma 7.7 dB, 300 of 300 samples at least 30 dB; offset sigma 2.82 mV over 300
samples, worst 8.45 mV (sample 130).

Crossings of the ranges, `make crossings` (`doc/results/crossings.txt`): input_current,
loop_dm, loop_cm, closed_loop, quiescent, powerdown and wake at slow_cold and 0.63 V, fast_hot
and 0.57 V, fast_hot at 0 C, slow_hot and 0.63 V, and with the passives at the opposite corner
of the MOS (ss with bcs caps and wiring at 0.57 V and 70 C, ff with wcs at 0.63 V and 70 C,
from `crossings/crossings.toml`). All 42 runs ran and met their rows; the worst figures are
21.3 kHz bandwidth (slow_hot, 0.63 V), 78.5 deg and 59.7 deg of phase margin (fast_hot,
0.57 V), 0.813 uW of quiescent power and 9.42 nA in power-down (both ff with wcs), and
98.7 us of wake (slow_cold, 0.63 V).

The common-mode-to-differential gain at tt is at most 1.76 % on the extracted input stage
(delta_pct of the cmrr bench, worst of 30 samples). During wake and power-up the largest
forward bias of a bulk-driven well is 0.31 V at fast_hot, set by the outputs dipping below
their final common mode.

## Pins

| Pin | Function |
|---|---|
| inp, inn | signal inputs, 0.35 to 0.45 V each |
| outp, outn | outputs into 10 pF each, common mode held to vcm |
| vcm | output common-mode reference, 0.40 V |
| ibias | bias current, 40 nA into the pin from the host |
| en | enable, active high |
| vdd, vss | supply of 0.57 to 0.63 V, ground |

vcm must be the front end's own common mode. The gain is exactly one only where the input
common mode equals vcm, because the feedback pair then sits at the same bulk voltage as the
input pair. `make follow-cm` records the gain at input common modes of 0.36 and 0.44 V in
`doc/results/follow_cm.txt`.

## Four-channel variant

```
  ibias (160 nA) --> pb_biasctl --> 4 x pb_reference, pb_bias --> vbn vbp vbpc vrc --+
  en_bias -------/            \--> valid --------------------------------------------+
                                                                                     |
  inp0, inn0, en0 --> channel 0: pb_power, pb_input, pb_cmfb, 2 x pb_output --> outp0, outn0
  inp1, inn1, en1 --> channel 1                                             --> outp1, outn1
  inp2, inn2, en2 --> channel 2                                             --> outp2, outn2
  inp3, inn3, en3 --> channel 3                                             --> outp3, outn3
  vcm (shared) -----> every channel's CMFB and output clamps
```

`spice/pocketbuffer_x4.sp` wires four channels as buffers around `spice/pb_array4.sp`, which
holds the shared bias and the four channels with channel 0's feedback and sense inputs as
pins, so that a testbench can open its loops. The host supplies 40 nA per channel into a
reference diode of one unit per channel, so vbn has the single buffer's level and about its
charging time. The branches that make vbp, vbpc and vrc are built once.

| Pin | Function |
|---|---|
| inp0 to inp3, inn0 to inn3 | channel inputs, 0.35 to 0.45 V each |
| outp0 to outp3, outn0 to outn3 | channel outputs, 10 pF each |
| vcm | output common-mode reference, 0.40 V, shared |
| ibias | bias current, 160 nA into the pin (40 nA per channel) |
| en_bias | enables the shared bias and its detector |
| en0 to en3 | channel enables; a channel runs when en_bias and its own enable are high |
| vdd, vss | supply of 0.57 to 0.63 V, ground |

The array has two power modes besides running. With en_bias low every channel and the bias
are off (full power-down). With en_bias high and a channel's enable low, that channel is in
bias standby: its headers and foot switch are open, its nodes are clamped to its own rails,
and it draws nothing from the live bias rails, while the shared bias stays valid. A channel
wakes from standby without recharging vbn, so this is the mode for duty cycling between
conversions. Its output sources have a header of their own in the channel's pb_power, so a
channel in standby pushes no current into vcm.

`signoff run signoff/pocketbuffer_x4.toml` gives SIGNOFF PASS. The six rows of the
specification apply to channel 0 with its neighbours in the state that loads it most, and
three rows are the project's own. Every array testbench drives vcm from a 0.40 V source
through 100 kOhm, the output impedance of a low-power reference, and prints the vcm pin
current. The figures below are the worst over the corners that each row names, from that
run, with pb_input from its extraction and the other leaves from their schematics.

| Row | Limit | Figure |
|---|---|---|
| closed-loop bandwidth, channel 0, the others enabled | at least 10 kHz | 20.0 kHz, slow_cold |
| phase margin, differential loop, the others in standby | at least 50 deg | 78.2 deg, fast_hot |
| phase margin, common-mode loop, the others in standby | at least 50 deg | 58.0 deg, fast_hot |
| wake from full power-down, all four channels, worst channel | at most 300 us | 108.6 us, slow_cold |
| power-down current per channel, 0.63 V | at most 20 nA | 6.81 nA, fast_hot |
| quiescent power per channel, bias included | at most 1.2 uW | 0.696 uW, tt |
| wake from bias standby (own row) | at most 300 us | 63.3 us, slow_hot |
| crosstalk at 1 kHz, full-scale tone on channel 0 (own row) | at most -60 dB | below -178 dB, tt and slow_hot |
| running channels' deviation while a neighbour switches (own row) | at most 1 mV | 0.64 mV, slow_cold |

In bias standby the array draws 70.3 nA per channel at fast_hot (61.1 nA at tt), all of it the
shared bias and its reference. While channel 0 wakes and returns to standby twice, vcm moves
by at most 19.2 mV (slow_cold) and the running channels' differential outputs by at most
0.64 mV. The crosstalk figure is a nominal run: the channels are symmetric, so a
differential tone on channel 0 reaches the shared rails only at its even harmonics, and what
remains at 1 kHz is the simulator's rounding. A planted fault, a clamp of the shared vrc left
in the channel's power block, takes the common-mode margin to 41.8 deg at fast_hot (47.2 deg at tt) and is
caught by that row.

## Running it

You need ngspice 45, xschem, Magic, Netgen, KLayout with its Python module, OpenVAF, the IHP SG13G2 PDK
under `PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and spicelib, make and patch. The
sign-off tool `signoff` must also be installed, because the test command ends in it.

The main job runs the whole buffer at tt through 1 MOhm sources into 10 pF loads, and prints
the bandwidth, the common-mode-to-differential gain over 30 mismatch samples and the wake
time:

    make typical

The tests are the measurement package's and the rule scripts' known-answer tests, the rule
scripts on the drawn input stage, then `signoff run` on every configuration in `signoff/`:

    make check

The last line of `signoff run` is its verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that every check that failed stands in `signoff/pending`, with its reason.
The sign-off also runs the four planted faults and requires each to be caught: a replica bulk
on the wrong input (cmrr), a layout with the bottom wells untapped (LVS), the reference diode
at the sinks' finger count (the model's own bandwidth), and in the array a clamp of the shared
vrc left in the channel's power block (the common-mode phase margin).

Both configurations simulate with backward Euler (`maxord=1`) and a truncation tolerance of 1
(`trtol=1`), and the well junctions start their operating point off. On the rails that float
while a channel is off, Newton's iteration could run away at an enable edge until a MOS model
returned NaN, and ngspice does not recover from NaN; the note on vsrc well junctions in
`doc/notes/` traces it and records the attempts.

Other targets, each writing its result to `doc/results/`: `make schematic-figures` (every
row's bench on the schematic with wire estimates), `make crossings`, `make mismatch`, `make
gmb` (body transconductance of one input device at tt and slow_hot), `make op` (headroom
margins at slow_hot, fast_hot and slow_cold), `make wake-long` (wake after 10 ms of
power-down), `make follow-cm`, `make model-follow` (the model against the transistors' follow
record at 0.36 and 0.44 V) and `make model-records` (gain against input common mode,
distortion against amplitude and the harmonics of a long full-scale run, from the model).
`make layout` draws every leaf that has a script in `layout/` into `build/`, `make rules` runs the
LU.b and wide-spacing scripts on each of them, and `make layout-png` renders their pictures.

`make datasheet-plots` draws the datasheet's plots into `doc/plots/` from runs that are
already made: the closed-loop response, both loop gains, wake and power-up from the sign-off
run (`make signoff`), the CMRR histogram from `make mismatch`, and the gain against input
common mode from the model's records (`make model-records`). Each plot's caption names the
run and corners it was drawn from. A plot whose input is missing, unreadable or from a
different run than `values.csv` is not drawn, and the target then fails and names the file.
`make schematic-png` exports the leaf schematics' pictures with xschem, which needs an X
display, so it runs under `xvfb-run` (Debian package xvfb) and also needs Pillow.

## Model

`model/pocketbuffer.va` is a Verilog-A model of the FD-DDA, with the large-signal law of each
bulk-driven cell and of the CMFB sense pair, and `spice/pocketbuffer_model.sp` wraps it with
the pins of `pocketbuffer`. `make model` compiles it with OpenVAF into
`build/pocketbuffer.osdi`. The bench `model` measures its parameters on the blocks at each
corner and compares it with the transistors on closed-loop bandwidth. Checked once against
the transistors' follow record at input common modes of 0.36 and 0.44 V at every corner
(`make model-follow`, `doc/results/model_follow.txt`), its gain error is within 0.28 points
and its THD within 0.92 dB. `doc/model.md` describes the equations, the fit and the records.

## Using the buffer in a schematic

`schematics/pocketbuffer.sym` is an xschem symbol whose netlist line calls the subcircuit
`pocketbuffer` of `spice/pocketbuffer.sp`, and `schematics/pocketbuffer_tb.sch` is a small
testbench that places it with 1 MOhm sources and 10 pF loads. `make example` netlists it and
runs it with ngspice from the project's root.

## Files

| Path | Contents |
|---|---|
| `schematics/` | the leaf cells drawn in xschem (the sources of `build/*.spice`), the buffer's symbol and an example testbench |
| `layout/` | the shared layout primitives and the Magic scripts that draw the leaves (pb_input and pb_cmfb also write their well junctions) |
| `spice/` | the levels above the leaves (pb_channel, pb_fdda and pocketbuffer, pb_array4 and pocketbuffer_x4), the well junction element and the model's wrapper |
| `benches/` | ngspice testbenches, one a row, and the bench fixtures |
| `model/` | the Verilog-A model of the FD-DDA |
| `pbmeas/` | measurements that need more than `.meas`, run as each bench's post script |
| `pbmodel/` | the model's fitting bench, its follow check and records |
| `tools/` | the rule scripts, the layout and schematic pictures, the datasheet plots, the mismatch summary and a Newton-iteration probe for ngspice |
| `tests/` | known-answer tests, their cases and the planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | the configuration of the two passive-against-MOS corners that only `make crossings` uses |
| `doc/` | the datasheet, the model's description, design review, notes on each design failure, recorded results, and the plots and pictures |
