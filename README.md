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

## Layout

Every leaf is drawn in Magic by a short Tcl script in `layout/` that places the kit's devices
with their generators and types out the wiring from the leaf's floor plan, and the channel is
drawn as one macro over four of them. The shapes that every script repeats (a rectangle, a
line, a via and a via stack, a device placed at its centre, a port label and the well junction
lines) sit in `layout/primitives.tcl`. `make layout` draws the leaves and then the channel into
`build/`, `make rules` measures LU.b and the wide-line spacing rules on each GDS with the
project's own scripts, `make abut` checks two channels side by side, and `make layout-png`
renders the pictures below. The four-channel array is not drawn as a macro yet, and
`signoff/pending` lists it under a key of the project's own.

Each drawn cell is signed off on its own by `signoff run signoff/CELL.toml`, which runs the
kit's DRC deck, LVS with Magic and Netgen, and the cell's one locked row on its capacitance
extraction. The figures below come from those runs, each SIGNOFF PASS.

| Cell | Area | DRC | LVS | Locked row | Figure |
|---|---|---|---|---|---|
| pb_input | 14 755 um2 | clean | matched | input current at 0.35 V, at most 1 nA | 0.616 nA, fast_hot |
| pb_cmfb | 1 733 um2 | clean | matched | largest of the sensep, sensen and vcm currents at 0.35 V, at most 1 nA | 0.317 nA (vcm), fast_hot |
| pb_output | 4 001 um2 | clean | matched | transconductance at the balanced point, at least 1.8 uS | 3.49 uS, fast_hot |
| pb_power | 1 333 um2 | clean | matched | current with the channel's enable low, at most 20 nA | 6.57 nA, fast_hot |
| pb_bias | 2 342 um2 | clean | matched | settling of vbn, vbp, vbpc and vrc to 1 mV after 160 nA switches on, at most 300 us | 262.8 us (vrc), slow_cold |
| pb_reference | 546 um2 | clean | matched | unit voltage at 40 nA, at most 0.45 V | 0.249 V, slow_cold |
| pb_biasctl | 973 um2 | clean | matched | current with en_bias low, at most 20 nA | 3.36 nA, fast_hot |
| pb_channel | 60 074 um2 | clean | matched | current with en and en_bias low, at most 20 nA | 5.19 nA, fast_hot |

`make rules` finds 0 violations in every cell (`doc/results/rules.txt`). pb_cmfb holds no N+
outside its wells, so LU.b is run on it with `--no-nplus`. Two channels abutted give 0
violations in the kit's DRC deck (`make abut`, `doc/results/abut.txt`).

In `signoff/pocketbuffer.toml` and `signoff/pocketbuffer_x4.toml` the drawn channel and the
drawn bias (pb_biasctl, pb_reference and pb_bias) take their layouts with capacitance
extraction, so every row, mismatch sample and planted fault of both parts runs on the drawn
channel's flat extraction and on the drawn bias. The channel's leaves keep their own layout
keys for the model's block runs, which place them one at a time. The hand-written
`spice/pb_channel.sp` holds the channel's connectivity alone, which its LVS compares. The
wire estimates of the schematic column sit in `spice/pb_fdda.sp` and `spice/pb_array4.sp`
behind the parameter `schematic_wires`, so `--schematic --at schematic_wires=1` keeps them
while the extracted runs take the drawn wiring. The wiring between the bias and the channels
stays estimated in those levels.

### pb_channel

![pb_channel as drawn](doc/plots/pb_channel_layout.png)

pb_input stands on the vertical axis with pb_cmfb below it and pb_power above it, and one
pb_output on each side, the right one mirrored. x and y, outp and outn, gca and gcb and the
two sense lines run as mirror images. The shared nets cross the channel on Metal4 tracks from
edge to edge (vss, vbn, vbpc and vrc along the bottom, valid, en_bias, vcm, vbp and vdd along
the top), so channels abut side by side with these nets joined. The inputs and en enter on
the top edge and the outputs and the sense lines leave on the bottom edge. The vertical runs
are Metal5 columns in the gaps beside pb_input, and each leaf pin is reached in free space at
the leaf's edge, never across a leaf's own metal. `layout/pb_channel.tcl` reads the leaves'
GDS and stops when one is missing, and the Makefile redraws the channel whenever a leaf is
redrawn. pb_power's early, enable, enable_b and release and pb_input's da1 are nets of the
channel's own level, so a testbench reaches them by one path in the schematic and the
extraction.

The drawn wells' junctions are not inside the channel, because the sign-off simulates a drawn
cell from its flat extraction alone. The layout scripts of pb_input and pb_cmfb write them as
the subcircuits `pb_input_wells` and `pb_cmfb_wells`, which pb_fdda and pb_array4 place on
each channel's inputs, sense lines, vcm and vsrc. `tests/decks` counts the junctions in the
decks that the sign-off simulated, 28 for the buffer and 112 for the array, against the wells
that the scripts wrote.

### pb_power and pb_biasctl

![pb_power as drawn](doc/plots/pb_power_layout.png)

![pb_biasctl as drawn](doc/plots/pb_biasctl_layout.png)

pb_power is one row of NMOS on a vss tie along its bottom edge and one row of PMOS in an n-well
on vdd along its top edge, with the two 8 x 8 um delay capacitors between them. Its channel
nets leave on the bottom edge, the pairs at mirrored positions about vsrc, and the shared nets
on the top edge. pb_biasctl has its NMOS band between two substrate stripes, with the
detector's four 2.5/10 um unit fingers in one row between dummies as pb_reference draws them,
and every PMOS in one n-well on vdd. Its two capacitors lie on Metal5 and TopMetal1 over the
detector and the pull-up chain. Neither holds a PMOS whose bulk is not vdd, and neither vssf
nor vssb touches a substrate tie.

### pb_input

![pb_input as drawn](doc/plots/pb_input_layout.png)

The sixteen bulk-driven PMOS units (10/10 um, two for each main device and replica) stand in a
common-centroid array of two rows, each unit in its own n-well with its tap on its input, so
each main device shares its centroid with its pair partner and its replica, and cell A with
cell B. A dummy in a well on vsrc closes each row end, and the four cascodes share one well at
vsrc. Below, 144 NMOS unit fingers of 2.5/10 um form the sinks and loads in interdigitated rows
with dummies at the row ends and substrate ties in stripes and columns. The CMFB cell's sink
(two fingers a level, four levels) has a row of its own at the centre of the input sinks, and
the vcmfb diode (one finger a level, two levels) a short row beside the steered loads, so both
sit in the arrays whose ratios they set. The inputs, x and y run in mirrored tracks.

Each drawn well is 149.1 um2 with 48.8 um of perimeter. Magic's extraction has no
well-to-substrate junction, so the script writes one junction element per well into
`build/pb_input_wells.sp`, which the levels above the channel place. Magic counts poly over a well as
poly-to-well capacitance, about 35 fF of each input's extracted figure, so the input pole it
gives is somewhat pessimistic.

### pb_cmfb

![pb_cmfb as drawn](doc/plots/pb_cmfb_layout.png)

The two sense devices and the two replicas (10/10 um) stand in one common-centroid row (dummy,
MP, MRP, MRN, MN, dummy), each in its own n-well tapped on its bulk net (sensep, vcm, vcm,
sensen), so the sense pair and the replica pair share one centroid. Both cascodes share a well
at vsrc below the row. The script writes the junctions of the four wells, the dummies' and the
cascodes' into `build/pb_cmfb_wells.sp`.

### pb_output

![pb_output as drawn](doc/plots/pb_output_layout.png)

The level above places this stage twice. Cc is one 47 x 47 um cap_cmim on the left, its bottom
plate on out and its top plate on the quiet node cm. The ten-finger source, the driver and the
three Rc devices stand in a column on its right, each in its own guard ring, with the routing
on Metal3 and Metal4. The stage's transconductance on its extraction is 4.05 uS at tt,
4.40 uS at slow_cold and 3.52 uS at slow_hot (`signoff run signoff/pb_output.toml`).

### pb_bias and pb_reference

![pb_bias as drawn](doc/plots/pb_bias_layout.png)

![pb_reference as drawn](doc/plots/pb_reference_layout.png)

The NMOS mirror devices of pb_bias use the 2.5/10 um unit finger of the sinks and loads,
because their ratio to the reference sets every stage current. Each level of the vbp mirror
(two fingers) and of the vbpc mirror (one finger) shares a row, in the order P B P between
dummies. The driver replica keeps the output driver's 3/10 um device, so that Rc tracks the
driver, and the PMOS diodes share one well on vdd. pb_reference is one reference unit, four
levels of two unit fingers in one row (levels 1 2 3 4 4 3 2 1) between dummies. Its ibias_int,
vssf and vss run from edge to edge, so the array can abut four units in a row.

## Results

The limits are those of the specification. Each figure is the worst over the four corners, or
over the corners that its row names where it names fewer, with the corner where it falls.
The schematic column is `make schematic-figures` (`signoff sim signoff/pocketbuffer.toml BENCH
--schematic --at schematic_wires=1`, every leaf from its schematic with the wire estimates in
the levels), recorded in `doc/results/schematic.txt`. The extracted column is the sign-off
run of the last `.ci/run` (`signoff run signoff/pocketbuffer.toml`, `doc/results/ci_run.txt`),
with the drawn channel and the drawn bias from their capacitance extraction and the drawn
wells' junctions. The model column is the Verilog-A model, with its parameters measured on the
blocks at the same corner: the bandwidth comes from the `model` bench of that sign-off run, and
the gain error and THD at 0.40 V from `make model-records`, which was last run on the five
extracted leaves before the channel was drawn. [The datasheet](doc/datasheet.md) gives the
same table with the curves.

| Row | Limit | Schematic | Extracted | Model |
|---|---|---|---|---|
| closed-loop bandwidth | at least 10 kHz | 19.4 kHz, slow_cold | 19.6 kHz, slow_cold | 20.3 kHz, slow_hot |
| phase margin, differential loop | at least 50 deg | 78.8 deg, fast_hot | 78.1 deg, fast_hot | not run |
| phase margin, common-mode loop | at least 50 deg | 61.6 deg, fast_hot | 57.6 deg, fast_hot | not run |
| DC CMRR, worst of 30 samples | at least 30 dB | 38.1 dB, tt | 36.5 dB, tt | not run |
| wake time to 1 mV | at most 300 us | 94.2 us, slow_cold | 102.3 us, slow_cold | not run |
| wake time in duty cycling, every edge | at most 300 us | 96.0 us, slow_cold | 105.1 us, slow_cold | not run |
| input current at 0.35 V | at most 1 nA | 0.600 nA, fast_hot | 0.600 nA, fast_hot | not run |
| power-down current | at most 20 nA | 9.23 nA, fast_hot | 9.19 nA, fast_hot | not run |
| quiescent power | at most 1.2 uW | 0.732 uW, tt | 0.732 uW, tt | not run |
| gain error, 1 kHz full scale | at most 1 % | 0.58 %, fast_hot | 0.58 %, fast_hot | 0.60 %, fast_hot |
| THD, 1 kHz full scale, four corners (limit at tt) | at most -50 dB | -55.7 dB, fast_hot | -55.7 dB, fast_hot | -55.7 dB, fast_hot |
| power-up time to 1 mV | at most 300 us | 99.9 us, slow_cold | 106.1 us, slow_cold | not run |
| model against transistors, bandwidth | at most 15 % | 4.19 %, slow_cold | 3.65 %, slow_cold | |
| output common mode against vcm, 30 samples (own row) | at most 20 mV | 8.23 mV, fast_hot | 6.50 mV, fast_hot | not run |
| nominal DC CMRR (own row) | at least 30 dB | 133.8 dB, tt | 101.5 dB, tt | not run |
| input noise at 1 kHz (stretch) | at most 2 uV/rtHz | 1.24 uV/rtHz, tt | 1.24 uV/rtHz, tt | not run |
| offset sigma, 30 samples (stretch) | at most 10 mV | 3.26 mV, tt | 3.40 mV, tt | not run |

The agreement row compares the model with the transistor buffer in one closed-loop deck at
each corner. Four rows are the project's own. The model's own bandwidth must be at least
10 kHz at every corner, like the transistors' (20.2 kHz at slow_hot in the schematic column,
20.3 kHz in the extracted one). The output common mode row holds the buffer's output common
mode, with the inputs and vcm at 0.40 V, to within 20 mV of vcm over 30 mismatch samples at
fast_hot, the common-mode allowance of the functional checks (bench `offset`, figure
`ocm_dev_mv`). The duty-cycle row runs four cycles of 100 us off and 400 us on in the bench
`duty`, with the input's sign swapped while the buffer is off, and takes the longest settling
to 1 mV after any enable edge. The nominal CMRR row is the cmrr bench at tt without mismatch,
one run that the replica-bulk fault is aimed at. On the drawn channel the wake and power-up
take 6 to 10 us longer than on the five extracted leaves and the common-mode margin is 0.7 deg
lower, because the channel's extraction adds the wiring between its leaves.

Mismatch beyond the sign-off's 30 samples, `make mismatch` (300 samples at tt, last run on the
five extracted leaves, `doc/results/mismatch.txt`; it is to be repeated on the drawn array):
every sample ran. CMRR worst 34.4 dB (sample 150), mean 48.5 dB, sigma 8.1 dB, 300 of 300
samples at least 30 dB; offset sigma 3.13 mV over 300 samples, worst 10.7 mV (sample 263);
output common mode within 8.98 mV of vcm in every sample. The functional checks of the benches'
posts allow five of these offset sigmas on top of the gain error.

Wake after 10 ms of power-down on the drawn channel, `make wake-long`
(`doc/results/wake_long.txt`): at most 107.5 us (slow_cold), against 102.3 us after the
sign-off's shorter power-down.

Supply rejection on the drawn channel, `make supply-rejection` (bench `supply_rejection`, 30
mismatch samples at each corner, `doc/results/supply_rejection.txt`): from vdd, with the
host's bias mirror on the same rail, to the differential output at least 40.7 dB at 50 Hz and
1 kHz (slow_cold, sample 28; 45.4 to 46.8 dB at the other corners), and to the output common
mode at least 24.5 dB (slow_cold). The specification holds no row on it; the datasheet gives
each corner.

Crossings of the ranges on the drawn channel, `make crossings` (`doc/results/crossings.txt`):
input_current, loop_dm, loop_cm, closed_loop, quiescent, powerdown and wake at slow_cold and
0.63 V, fast_hot and 0.57 V, fast_hot at 0 C, slow_hot and 0.63 V, and with the passives at the
opposite corner of the MOS (ss with bcs caps and wiring at 0.57 V and 70 C, ff with wcs at
0.63 V and 70 C, from `crossings/crossings.toml`). All 42 runs ran and met their rows; the
worst figures are 21.3 kHz bandwidth (slow_hot, 0.63 V), 78.4 deg and 59.3 deg of phase margin
(fast_hot, 0.57 V), 0.813 uW of quiescent power and 9.19 nA in power-down (both ff with wcs),
and 99.0 us of wake (slow_cold, 0.63 V).

The common-mode-to-differential gain at tt is at most 1.49 % on the drawn channel (delta_pct
of the cmrr bench in the sign-off run, worst of 30 samples). During wake and power-up the
largest forward bias of a bulk-driven well is 0.31 V (309 mV, wake at fast_hot, same run), set
by the outputs dipping below their final common mode.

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
`doc/results/follow_cm.txt`: on the five extracted leaves the gain error there is 2.1 to
3.8 % over the corners, above the 1 % that the specification holds at vcm, and the THD
-55.8 dB at worst.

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
four rows are the project's own. Every array testbench drives vcm from a 0.40 V source
through 100 kOhm, the output impedance of a low-power reference, and prints the vcm pin
current. The figures below are the worst over the corners that each row names, from the
sign-off run of the last `.ci/run` (`doc/results/ci_run.txt`), with four drawn channels and
the drawn bias from their extraction.

| Row | Limit | Figure |
|---|---|---|
| closed-loop bandwidth, channel 0, the others enabled | at least 10 kHz | 20.0 kHz, slow_cold |
| phase margin, differential loop, the others in standby | at least 50 deg | 78.0 deg, fast_hot |
| phase margin, common-mode loop, the others in standby | at least 50 deg | 57.5 deg, fast_hot |
| wake from full power-down, all four channels, worst channel | at most 300 us | 119.7 us, slow_cold |
| power-down current per channel, 0.63 V, every channel enable high | at most 20 nA | 6.74 nA, fast_hot |
| quiescent power per channel, bias included | at most 1.2 uW | 0.696 uW, tt |
| wake from bias standby (own row) | at most 300 us | 71.1 us, slow_cold |
| crosstalk at 1 kHz, full-scale tone on channel 0 (own row) | at most -60 dB | below -170 dB, tt and slow_hot |
| running channels' deviation while a neighbour switches, channels 1 and 2 at +100 and -100 mV, channel 3 in standby (own row) | at most 1 mV | 0.62 mV, slow_cold |
| common-mode phase margin at fast_hot alone (own row) | at least 50 deg | 57.5 deg, fast_hot |

In bias standby the array draws 70.3 nA per channel at fast_hot (61.1 nA at tt), all of it the
shared bias and its reference. While channel 0 wakes and returns to standby twice, with
channels 1 and 2 running at +100 and -100 mV and channel 3 in standby, vcm moves
by at most 18.2 mV (slow_cold) and the running channels' differential outputs by at most
0.62 mV. The array's wake from full power-down is 10 us longer than on the five extracted
leaves (109.6 us), because the drawn channel adds the wiring between its leaves. The crosstalk figure is a nominal run: the channels are symmetric, so a
differential tone on channel 0 reaches the shared rails only at its even harmonics, and what
remains at 1 kHz is the simulator's rounding. Over 8 mismatch samples at tt and slow_hot
(`make array-samples`, `doc/results/array_samples.txt`) every sample ran and met both own
rows: crosstalk at most -154.5 dB and the running channels' deviation at most 0.65 mV (both
slow_hot). That run was made on the five extracted leaves and is not repeated until the array
is drawn. A planted fault, a clamp of the shared vrc left in the channel's power block, drawn
in pb_power and wired in the channel's script, takes the common-mode margin of the drawn
channel to 41.4 deg at fast_hot (46.9 deg at tt), and the own row at fast_hot catches it in one
run.

## Running it

You need ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF, the IHP SG13G2 PDK under
`PDK_ROOT`, Python 3 with numpy, scipy, pytest, klayout, matplotlib and spicelib, make and
patch. The sign-off tool `signoff` must also be installed, because the test command ends in
it. The benches' post scripts run as `python3 -m pbmeas`, so the Python that has those packages
must come first on PATH. `.ci/run` makes a virtual environment in `build/venv` with the
system's python3 (Debian's own interpreter refuses pip outside one), installs the packages
there and puts it first on PATH.

The main job runs the whole buffer at tt through 1 MOhm sources into 10 pF loads, and prints
the bandwidth, the common-mode-to-differential gain over 30 mismatch samples and the wake
time:

    make typical

The tests are the known-answer tests of the measurement package, the model fit, the rule
scripts and the GDS comparison, the rule scripts on every drawn cell, then `signoff run` on
every configuration in `signoff/`, side by side because none reads another's results, and
last the count of well junctions in the decks that the buffer's and the array's runs
simulated:

    make check

The last `.ci/run`, run alone on eight cores on a clean clone of f44e99c with PATH reduced to
the system's own directories and an empty HOME, passed in 26.7 min and 191.1 CPU-minutes of
user time (`doc/results/ci_run.txt`). Each configuration prints its own times:

| Configuration | Wall | CPU (user) |
|---|---|---|
| `signoff/pocketbuffer.toml` | 23.6 min | 93.2 min |
| `signoff/pocketbuffer_x4.toml` | 25.8 min | 93.6 min |
| the eight cells' own configurations together | 1.0 min | 3.5 min |
| virtual environment, build, rule scripts and tests | about 1.0 min | about 0.9 min |

The three runs before it, on 9957e65, 57fbc65 and 5278b76 with the same circuit, testbenches
and configurations, took 20.5, 22.6 and 25.7 min and 143.2, 162.7 and 182.7 CPU-minutes, so
the user time of a whole run varies by more than 20 % between runs on this machine.

The aim of 100 CPU-minutes for the whole run is not met. Most of the time sits in the 90
mismatch wakes of the offset and cmrr rows, in x4_neighbour, and in the wake-type benches of
the array and duty, whose steps cluster around the supply ramp and the enable edges on the
drawn channel's extraction. `doc/notes/ci-time.md` records what was tried. A machine with two
cores would take 70 to 95 min, inside CI's 120 min.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that every check that failed stands in `signoff/pending`, with its reason.
The sign-off also runs the four planted faults and requires each to be caught: a replica bulk
on the wrong input (the nominal CMRR row at tt, 12.8 dB against 30), a layout with the bottom
wells untapped (LVS of pb_input), the reference diode at the sinks' finger count in its
schematic and its layout script alike (the model's own bandwidth), and in the array a clamp of
the shared vrc left in the channel's power block (the common-mode phase margin at fast_hot).
The faults that patch a leaf of the channel redraw the channel too, because its GDS depends on
its leaves'.

Both configurations simulate with backward Euler (`maxord=1`) and a truncation tolerance of 1
(`trtol=1`), and the well junctions start their operating point off. On the rails that float
while a channel is off, Newton's iteration could run away at an enable edge until a MOS model
returned NaN, and ngspice does not recover from NaN; the note on vsrc well junctions in
`doc/notes/` traces it and records the attempts.

Other targets, each writing its result to `doc/results/`: `make schematic-figures` (every
row's bench on the schematic with wire estimates), `make crossings`, `make mismatch`, `make
gmb` (body transconductance of one input device at tt and slow_hot), `make op` (headroom
margins at slow_hot, fast_hot and slow_cold), `make wake-long` (wake after 10 ms of
power-down), `make follow-cm`, `make array-samples` (the array's crosstalk and neighbour
switching over 8 mismatch samples at tt and slow_hot), `make supply-rejection` (differential
and common-mode supply rejection at 50 Hz and 1 kHz over 30 mismatch samples at every corner),
`make model-follow` (the model against the transistors' follow record at 0.36 and 0.44 V) and
`make model-records` (gain against input common mode, distortion against amplitude and the
harmonics of a long full-scale run, from the model).
`make layout` draws every leaf that has a script in `layout/` and then the channel into
`build/`, `make rules` runs the LU.b and wide-spacing scripts on each of them, `make abut`
draws two channels side by side (`tools/abut_channels.tcl`) and runs the kit's DRC deck on them
(`tools/kit_drc.py`), and `make layout-png` renders the pictures.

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
corner and compares it with the transistors on closed-loop bandwidth. Checked against the
transistors' follow record on the drawn channel at input common modes of 0.36 and 0.44 V at
every corner (`make model-follow`, `doc/results/model_follow.txt`), its gain error is within 0.28 points
and its THD within 0.91 dB. `doc/model.md` describes the equations, the fit and the records.

## Using the buffer in a schematic

`schematics/pocketbuffer.sym` is an xschem symbol whose netlist line calls the subcircuit
`pocketbuffer` of `spice/pocketbuffer.sp`, and `schematics/pocketbuffer_tb.sch` is a small
testbench that places it with 1 MOhm sources and 10 pF loads. `make example` netlists it and
runs it with ngspice from the project's root.

## Files

| Path | Contents |
|---|---|
| `schematics/` | the leaf cells drawn in xschem (the sources of `build/*.spice`), the buffer's symbol and an example testbench |
| `layout/` | the shared layout primitives, the Magic scripts that draw the leaves (pb_input and pb_cmfb also write their well junctions) and the channel's script |
| `spice/` | the levels above the leaves (pb_channel's connectivity, pb_fdda and pocketbuffer, pb_array4 and pocketbuffer_x4, the last two holding the wire estimates and the wells), the well junction element and the model's wrapper |
| `benches/` | ngspice testbenches, one a row, and the bench fixtures |
| `model/` | the Verilog-A model of the FD-DDA |
| `pbmeas/` | measurements that need more than `.meas`, run as each bench's post script |
| `pbmodel/` | the model's fitting bench, its follow check and records |
| `tools/` | the rule scripts, a layer-by-layer GDS comparison, the abutment of two channels and the kit's DRC deck on it, the layout and schematic pictures, the datasheet plots, the mismatch summary and a Newton-iteration probe for ngspice |
| `tests/` | known-answer tests, their cases, the well junction count on the sign-off's decks (`tests/decks`) and the planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | the configuration of the two passive-against-MOS corners that only `make crossings` uses |
| `doc/` | the datasheet, the model's description, design review, notes on each design failure, recorded results, and the plots and pictures |
