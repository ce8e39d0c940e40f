Design review
=============

The plan was reviewed by hand calculation before any circuit was drawn, and a second reading
of the plan and the specification added three cases. The tables below give each finding, the
case that fails, its severity, the fix taken and the bench or run that covers it. Bench names
refer to ``signoff/pocketbuffer.toml``, make targets to the ``Makefile``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 25 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Body transconductance is half the planned value
     - n taken from the short-device slope; gmb/Id is about 5.3 /V, so 40 nA and 3.3 pF give
       8 to 10 kHz against the 10 kHz bandwidth limit
     - high
     - Ib = 80 nA per input device, Cc set from the measured gmb/Id (5.9 /V at tt, 5.7 /V at
       slow_hot)
     - ``make gmb`` at tt and slow_hot, then ``closed_loop`` at every corner
   * - 2
     - Bench reference follows the corner, or leaks in power-down
     - a fixed-gate bench PMOS gives 7 nA at slow_cold; an ideal 40 nA source on vdd draws
       40 nA in power-down
     - high
     - host reference is a long-L PMOS mirror whose diode sits on its own supply vhost; the
       ibias current is counted at vdd
     - ``quiescent`` (vdd and ibias counted), ``powerdown`` printing each pin's current
   * - 3
     - Replica column cannot be saturated at every corner
     - a cascoded replica needs 8 UT of Vsg, which fast_hot (well at 0.35 V) and slow_cold
       (well at 0.45 V) cannot both give
     - high
     - replica drains tie straight to the control node, the main devices keep their
       cascodes, each sink is one long stack without cascode
     - ``make op`` at slow_cold with the inputs at 0.45 V and fast_hot at 0.35 V
   * - 4
     - Headroom corner is slow_hot and the x window closes
     - with a cascoded load only 16 to 40 mV of x placement remains at slow_hot
     - medium
     - single long NMOS loads, driver in weak inversion at 200 nA, Rc gated from a driver
       replica
     - ``make op`` at slow_hot, fast_hot and slow_cold; ``loop_dm`` and ``loop_cm`` at every
       corner
   * - 5
     - CMRR sinks cannot match as planned
     - a single legal 200 um2 sink in weak inversion gives sigma(delta) of 1.3 to 1.5 %, so
       one of 30 samples likely exceeds 3.2 %
     - medium
     - each 2Ib sink is a series stack of four l = 10 um devices of 800 um2 in all, near an
       inversion coefficient of 2
     - ``cmrr`` over 30 samples, printing delta for each
   * - 6
     - Power-up with en high bypasses the clamps
     - the header turns on during the ramp while the outputs start at 0 V, forward-biasing
       the output wells by up to 0.6 V
     - medium
     - a bias-valid detector gates the header and every late clamp, so power-up and wake
       share one sequence
     - ``powerup`` at every corner, printing the largest well forward bias
   * - 7
     - Gain depends on the input common mode
     - input common mode 0.44 V with vcm at 0.40 V gives a gain near 0.976
     - medium
     - vcm must be the front end's own common mode; the gain against the common-mode
       offset is recorded, no limit eased
     - ``make follow-cm`` (0.36 and 0.44 V), result in ``doc/results/follow_cm.txt``
   * - 8
     - Noise floor twice the plan, flicker unbudgeted
     - at 40 nA the input-referred noise is 1.8 to 2.2 uV/rtHz against the 2 uV/rtHz
       stretch row
     - medium
     - Ib = 80 nA, loads of 200 um2 or more
     - ``noise`` at tt
   * - 9
     - Wake start depends on how long the part was off
     - unclamped control nodes drift during a long hot power-down
     - low
     - gca, gcb and gcc clamped to vdd, x, y, vcmfb and vbn to vss; from the en edge vcmfb
       is seeded at its balance and the Rc gate held at vdd; all released in sequence
     - ``wake`` at every corner (100 us off) and ``make wake-long`` (10 ms off)
   * - 10
     - Power-down paths through zero-gate long NMOS and the vcm pin
     - clamps put 0.63 V and 0.40 V across long NMOS at zero gate, about 10 nA at fast_hot
     - low
     - every NMOS source sits on vssf behind a short foot switch; the powerdown bench
       counts vdd, ibias and vcm
     - ``powerdown`` at fast_hot
   * - 11
     - CMFB bulk assignment senses the differential signal
     - one output on a replica moves the output common mode with the differential signal
     - medium
     - both sense devices feed the diode, both replicas sit at vcm
     - ``loop_cm``, and ``follow`` printing the output common-mode deviation

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 7 22 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A buffer that never starts passes the settling rows
     - clamps left on after a supply ramp hold both outputs at vcm, so the differential
       output never leaves its final value of 0 V
     - high
     - ``wake`` and ``powerup`` fail unless the final differential output is within 1 %
       plus 2 mV of the 100 mV input and the output common mode is within 20 mV of vcm
     - measurement tests (``dead`` case), ``wake``, ``powerup``
   * - 13
     - The whole buffer is never simulated with its extracted core
     - wiring on x, y and vcmfb reaches no loop, wake or follow run; 1 pF on x would cost
       about 5 degrees at slow_hot
     - medium
     - pb_input is drawn, and the buffer's configuration takes its capacitance-only
       extraction with the drawn-well junctions, so every row runs on it
     - every row of ``signoff/pocketbuffer.toml``
   * - 14
     - The power-down sum cancels leakage that leaves through vcm
     - output PMOS leakage from vdd leaves through the output clamps and the vcm pin, so a
       signed sum subtracts it
     - medium
     - only current flowing into each of vdd, ibias and vcm is added; an outflowing pin
       counts zero
     - measurement tests (inflow), ``powerdown``

Layout, extraction and model plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 7 22 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The circuit fault goes blind once pb_input is drawn
     - the replica slip patched into the schematic alone leaves the extraction, which the
       rows simulate, untouched, so cmrr stays near 38 dB
     - high
     - one patch makes the slip in the schematic and in the layout script, and its build
       remakes the netlists and the layout, so LVS still matches and the extraction carries it
     - the fault of ``signoff/pocketbuffer.toml`` on ``cmrr`` (10 to 14 dB with it in place)
   * - 16
     - The model fault must move a figure of the model
     - a slip the model can't follow is caught by the model's agreement row even when every
       model parameter is a constant
     - medium
     - the fault ``bias_diode_fingers`` gives the reference diode of pb_bias the sinks' eight
       fingers, which moves vbn and every current the model reads, and fails the project's row
       on the model's own bandwidth (at least 10 kHz at every corner)
     - the fault entry, run by ``signoff run`` on every landing
   * - 17
     - A small-signal model can't give the linearity records
     - one gm and one output conductance per stage give a flat gain against common mode and
       no harmonics
     - medium
     - the model carries each cell's current law against its well voltage, fitted per corner
       from a DC sweep of pb_input, and the CMFB sense pair's law, so it makes the gain
       against common mode and the third harmonic
     - ``make model-follow``: at 0.36 and 0.44 V and four corners the model's gain error is
       within 0.26 points and its THD within 0.91 dB of the transistors'
       (``doc/results/model_follow.txt``)
   * - 18
     - The schematic column loses its wire loads
     - LVS needs the wire estimates out of pb_input's schematic, so its figures would run
       with 0 fF on x, y, gca, gcb and the inputs
     - low
     - the estimates sit in pb_fdda behind ``schematic_wires``, which the schematic runs set
       to 1 and the extracted runs leave at 0
     - ``make schematic-figures``, recorded in ``doc/results/schematic.txt``
   * - 19
     - Drawn-well diode figures typed by hand
     - a layout change that splits the wells leaves the extracted rows on stale diodes
     - low
     - the layout script measures every drawn well and writes its junction line into
       ``build/pb_input_wells.sp``, which pb_fdda includes
     - every row of ``signoff/pocketbuffer.toml``

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 7 22 15

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Wake benches depend on their time step
     - ten duty cycles at fast_hot and offset samples at slow_cold stopped with 'timestep
       too small' on an input-well diode at an enable edge
     - medium
     - the well capacitance is a linear capacitor beside the diode, out of the diode's
       convergence test, and every wake-type bench runs with one 0.5 us step
     - the ``duty`` row at every corner, and ``offset`` over 30 samples at tt
   * - 21
     - Leaf schematics are device grids typed out from netlists
     - a designer who opens pb_input.sch can't see the cells, stacks or current paths
     - medium
     - the five leaves are drawn in xschem with supplies at top and bottom, stacks as wired
       columns and the halves mirrored; the .sch files are the sources and the writer is gone
     - netgen compared each new netlist with the one it replaced, once
       (``doc/results/schematic_redraw.txt``), and LVS of pb_input still matches

Review of the second landing and of the multichannel plan
---------------------------------------------------------

Bench names in this table refer to ``signoff/pocketbuffer_x4.toml`` where they begin with
``x4_`` and to ``signoff/pocketbuffer.toml`` otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 26 7 22 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Known-answer waveforms committed
     - ``tests/cases/`` held 14 ``.raw`` files of 3.7 MB written by its own generator
     - low
     - the tests write their raw cases at run time into a temporary folder, and no ``.raw``
       is committed
     - the tests, which build their own cases in every run
   * - 23
     - Two runs stop on a floating-rail well junction
     - offset sample 104 of 300 stopped 30 ns after its enable edge, and quiescent at
       slow_cold and 0.63 V found no operating point, both naming a vsrc well junction
     - medium
     - traced per Newton iteration: the iterates run away on the rails that float while the
       buffer is off until a MOS model returns NaN, from which no retry recovers, and the
       junction is a bystander. Backward Euler keeps the diverging iterates finite, and the
       junction element starts its operating point off instead of at its critical voltage
     - ``make mismatch`` and ``make crossings`` with every run running
   * - 24
     - A standby channel keeps its output sources on
     - with vbp live in standby and the outputs clamped to vcm, each standby channel would
       push about 400 nA into vcm
     - high
     - an output header in each channel's pb_power feeds both output sources and opens with
       the channel
     - ``x4_neighbour`` and ``x4_standby``, which print the vcm pin current
   * - 25
     - The shared bias has no return path in standby
     - with every channel's foot switch open, the reference and the rail branches had no
       path, so no channel could wake from standby
     - high
     - pb_biasctl has its own foot switch, closed by en_bias, carrying pb_bias, the
       reference units and the detector copy
     - ``x4_standby`` at every corner
   * - 26
     - A standby channel's clamp pulls the shared vrc to vdd
     - kept per channel, the Rc clamp holds vrc at vdd against the 20 nA replica and the
       common-mode margin of a running channel falls below 50 deg
     - high
     - the clamps of vbp and vrc sit once in pb_biasctl, and the vrc clamp is released at
       bias valid; no channel device touches a shared rail
     - ``x4_loop_dm`` and ``x4_loop_cm`` with the other channels in standby, and the planted
       fault ``channel_vrc_clamp``, which ``x4_loop_cm`` catches
   * - 27
     - The model fault goes blind once pb_bias is drawn
     - a slip patched into the schematic alone leaves the extraction untouched
     - medium
     - the fault's patch makes the same slip in pb_reference's schematic and its layout
       script, and its build remakes both views
     - the fault's own run in ``signoff run``, with pb_reference from its extraction
   * - 28
     - Block rows too loose to catch a broken stage
     - an output-stage floor of 0.63 uS would pass a stage whose 10 pF pole sits below the
       loops' crossover
     - low
     - the output stage's row takes its floor from the loop, 1.8 uS
     - ``output_stage``, the locked row of pb_output
   * - 29
     - Enable edges move a shared vcm
     - the single buffer moved a vcm driven through 100 kOhm by +27 mV at its wake edge and
       by -14 and +34 mV at its power-down edge, as its output clamps exchanged charge with vcm
     - medium
     - the output sources now start with the channel's own header, released with the output
       clamps, so nothing drives the clamped outputs into vcm before the clamps open. vcm
       still moves by up to 19.2 mV (slow_cold) at a neighbour's edges, and the running
       channels' differential outputs stay within 0.64 mV against the 1 mV row
     - ``x4_neighbour`` at every corner, with vcm through 100 kOhm

Review of the third landing and of the leaf-drawing plan
--------------------------------------------------------

Findings 30, 31, 35 and 36 come from runs of the landed array, 32 to 34 from a reading of the
plan for drawing the other leaves. Bench names follow the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 24 26 7 22 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Full power-down with the channel enables high misses 20 nA per channel
     - with en_bias low and en0 to en3 high the array drew 27.2 nA a channel at fast_hot,
       because a channel's early enable closed its foot switch while the header stayed open,
       and the clamped nodes leaked through the off sinks and drivers to vss
     - high
     - a channel's early enable is the NAND of its enable and en_bias, so full power-down
       opens every foot switch (``doc/notes/full-power-down-foot-switch.md``)
     - ``x4_powerdown``, the locked power-down row, with every channel enable high
   * - 31
     - A mismatch sample fails the array's functional checks
     - the final-value checks allowed 1 % plus 2 mV, below the offset sigma of 2.74 mV, so
       x4_crosstalk stopped in its post for every mismatch sample
     - low
     - the allowance is five offset sigmas of the 300-sample run (15.7 mV), named beside its
       constant in pbmeas
     - ``make array-samples``: x4_crosstalk and x4_neighbour with 8 samples at tt and
       slow_hot, every sample run and within its row (crosstalk at most -154.5 dB, deviation
       at most 0.65 mV, both slow_hot)
   * - 32
     - The CMFB's current ratios cross the leaf boundary
     - the CMFB sink and diode mirror into the input stage's sinks and steered loads, and
       drawn in pb_cmfb they would sit tens of micrometres from them
     - medium
     - the sink and diode move into pb_input and are drawn as unit fingers in its NMOS rows
     - ``output_common_mode``, an own row: the output common mode against vcm over 30
       mismatch samples at fast_hot, at most 20 mV
   * - 33
     - The bias row was planned on one channel's load
     - 40 nA into one reference unit with one channel's gates would not show the array's
       slower vbp, vbpc and vrc
     - medium
     - ``bias_stage`` feeds 160 nA into four reference units and loads each rail with the
       gates of four channels
     - ``bias_stage``, the locked row of pb_bias
   * - 34
     - The CMFB row misses its replica wells
     - the replicas' wells sit on vcm with their sources at the supply, and a row on the
       sense inputs alone would not see them
     - low
     - the row is the largest of the sensep, sensen and vcm currents
     - ``cmfb_stage``, the locked row of pb_cmfb
   * - 35
     - ``.ci/run`` stops on a Debian machine's own Python
     - Debian's python3 is externally managed and refuses pip outside a virtual environment
     - medium
     - ``.ci/run`` makes ``build/venv`` with the system's python3, installing python3-venv
       with apt where it is missing, installs the packages there and puts it first on PATH
     - ``.ci/run`` run with PATH reduced to the system's directories and an empty HOME
   * - 36
     - The array's loop benches take their operating point from a power-up transient, unchecked
     - an enable, valid or clamp node left half-way by the transient would go unnoticed, and
       the loop would be measured on a half-biased channel
     - low
     - both benches write the enables, the clamp gates, channel 0's switched rails and x and
       y at the operating point, and the post fails unless each sits within 30 mV of its
       rail and x within 10 mV of y
     - ``x4_loop_dm`` and ``x4_loop_cm``, with known-answer cases of a node half-way, a
       floating vssf and an unbalanced y

Review of the four drawn leaves and of the macro plan
-----------------------------------------------------

Findings 37 to 41 come from a reading of the plan for drawing pb_power and pb_biasctl and for
assembling the channel and the array as macros, against the Makefile, the benches, the planted
faults and the way the sign-off simulates a drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 4 24 26 7 22 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A macro's GDS is drawn from stale or missing leaves
     - the pattern rule drew ``pb_channel`` before its leaves on a clean clone, and after a
       fault that patches pb_input make kept the old channel, so every buffer row ran on the
       unpatched channel and the fault was missed
     - high
     - ``build/pb_channel.gds`` has an explicit rule on the GDS of pb_power, pb_input,
       pb_cmfb and pb_output, and ``layout/pb_channel.tcl`` stops when one is missing
     - ``.ci/run`` on a clean clone; ``replica_bulk_swapped`` and ``channel_vrc_clamp``
       caught on the drawn channel
   * - 38
     - Benches probe nodes below the channel by paths that the extraction renames
     - ``xdut.xchannel0.xpower.early`` and ``xdut.xfdda.xchannel.xinput.da1`` do not exist in
       the drawn channel's flat extraction, so both array loop rows and ``make op`` would
       have no value
     - medium
     - pb_power's early, enable, enable_b and release and pb_input's da1 are ports of their
       leaves and nets of the channel's own level, labelled in its top cell, and the benches
       probe them there (``doc/notes/probes-below-channel.md``)
     - ``x4_loop_dm``, ``x4_loop_cm``, ``loop_dm``, ``loop_cm`` and ``make op`` on the
       drawn channel
   * - 39
     - The shared-vrc clamp fault cannot reach the drawn channel
     - a patch of pb_power's schematic and the channel's level alone leaves the drawn
       channel's extraction without the clamp, and the array's common-mode margin stays
       above its limit
     - medium
     - the patch edits pb_power's schematic and layout script and the channel's level and
       script, so the extraction carries the clamp
     - the fault, caught by ``x4_loop_cm``: 41.4 deg at fast_hot against 57.5 deg without it
   * - 40
     - Well junctions inside a drawn level vanish
     - the sign-off drops every line inside a drawn cell's subcircuit, so junctions attached
       inside ``pb_channel`` would leave every extracted run without its 28 well junctions
     - medium
     - the layout scripts write the junctions as the subcircuits ``pb_input_wells`` and
       ``pb_cmfb_wells``, which pb_fdda and pb_array4 place on each channel's nets by the
       names that the extraction keeps (``doc/notes/well-junctions-drawn-level.md``)
     - ``tests/decks``: 28 junctions in the buffer's simulated deck and 112 in the array's
   * - 41
     - The macros' own rows repeat long benches and lengthen CI
     - ``make check`` ran the configurations one after another, the replica fault reran 30
       cmrr samples and the vrc fault four corners of x4_loop_cm, and on the drawn channel a
       run of the buffer took 107 and one of the array 78 CPU-minutes
     - medium
     - the channel's own row is its power-down current at fast_hot alone; the configurations
       run side by side and print their times; each fault aims at a one-run row (nominal CMRR
       at tt, the array's common-mode margin at fast_hot); the cmrr, offset, wake, power-up,
       standby and neighbour transients end as soon as their measurements allow
       (``doc/notes/ci-time.md``). The whole ``.ci/run`` takes 20.5 to 26.7 min on eight cores
       but 143 to 191 CPU-minutes, so the aim of 100 CPU-minutes is not met
     - the configurations' times in ``doc/results/ci_run.txt``, recorded in the README
   * - 42
     - Document figures read as worst cases that they are not
     - THD given at tt alone, 1.4 dB below fast_hot; neighbour figures without the
       neighbours' state
     - low
     - four-corner THD; configuration named
     - the ``follow`` runs at every corner, ``x4_neighbour``
