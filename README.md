# pocketbuffer

pocketbuffer is a fully differential unity-gain buffer on IHP SG13G2. It drives the 10 pF
sampling capacitors of an ADC from a biopotential front end of 1 MOhm source impedance,
runs from 0.6 V on less than 1.2 uW including its bias current, and wakes from power-down
within 300 us, so the host can duty-cycle it between conversions.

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

  ibias --> pb_power bias switch --> pb_bias --> vbn, vbp, vbpc, vrc
  en -----> pb_power: enable buffers, bias-valid detector, header (vdd to vsrc),
            foot switch (vssf to vss), clamps
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas, estimated
wire loads and an n-well diode on every bulk-driven well), not from a layout. Each is the
worst over the four corners, or over the corners that its row names where it names fewer,
from the run `signoff sim signoff/pocketbuffer.toml BENCH --corner CORNER` of the bench and
corner given. The CMRR and offset rows are held at tt by the sign-off and were also run at
the other three corners. The limits are those of the specification.

| Row | Limit | Figure | Bench, corner of the figure |
|---|---|---|---|
| closed-loop bandwidth | at least 10 kHz | 19.3 kHz (24.3 kHz at tt) | closed_loop, slow_cold |
| phase margin, differential loop | at least 50 deg | 79.4 deg | loop_dm, fast_hot |
| phase margin, common-mode loop | at least 50 deg | 62.2 deg | loop_cm, fast_hot |
| DC CMRR, worst of 30 samples | at least 30 dB | 37.6 dB | cmrr, slow_cold |
| wake time to 1 mV | at most 300 us | 91 us (65 us at tt) | wake, slow_cold |
| input current at 0.35 V | at most 1 nA | 0.60 nA | input_current, fast_hot |
| power-down current | at most 20 nA | 14.9 nA | powerdown, fast_hot |
| quiescent power | at most 1.2 uW | 0.750 uW | quiescent, tt |
| gain error, 1 kHz full scale | at most 1 % | 0.54 % | follow, fast_hot |
| THD, 1 kHz full scale | at most -50 dB | -57.1 dB | follow, tt |
| power-up time to 1 mV | at most 300 us | 99 us | powerup, slow_cold |
| model against transistors | at most 15 % | not built | model |
| input noise at 1 kHz (stretch) | at most 2 uV/rtHz | 1.23 uV/rtHz | noise, tt |
| offset sigma, 30 samples (stretch) | at most 10 mV | 3.56 mV | offset, slow_cold |

The common-mode-to-differential gain at tt is at most 1.20 % (delta_pct of the cmrr bench,
worst of 30 samples), and 1.6e-7 without mismatch. During wake and power-up the largest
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

## Running it

You need ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy
and pytest, make and patch. The sign-off tool `signoff` must also be installed, because the
test command ends in it.

The main job runs the whole buffer at tt through 1 MOhm sources into 10 pF loads, and prints
the bandwidth, the common-mode-to-differential gain over 30 mismatch samples and the wake
time:

    make typical

The tests are the measurement package's known-answer tests, then `signoff run` on every
configuration in `signoff/`:

    make check

The last line of `signoff run` is its verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that every check that failed stands in `signoff/pending`, with its reason.
The pending list also names the parts that are not built yet: the drawn and extracted input
stage with its own configuration, the buffer rerun on that extracted core, the Verilog-A
model and its row, their planted faults, the kit-rule scripts, the runs at the crossings of
the ranges and the datasheet.

Other targets: `make gmb` (body transconductance of one input device at tt and slow_hot),
`make op` (headroom margins at slow_hot, fast_hot and slow_cold), `make wake-long` (wake
after 10 ms of power-down) and `make follow-cm`. Each writes its result to `doc/results/`.

## Files

| Path | Contents |
|---|---|
| `schematics/` | leaf cells as xschem schematics, typed out from `schematics/src/` by `tools/netlist_to_sch.py` |
| `spice/` | the two levels above the leaves, pb_fdda and pocketbuffer |
| `benches/` | ngspice testbenches, one a row, and the bench fixtures |
| `pbmeas/` | measurements that need more than `.meas`, run as each bench's post script |
| `tests/` | known-answer tests, their cases and the planted fault |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, notes on each design failure, recorded results |
