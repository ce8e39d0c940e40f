# Runs that stop on a vsrc well junction

## Failure
With the drawn input stage, two runs outside the sign-off's own set stopped on the junction of
a well tied to vsrc (the four dummy wells and the cascode well):
- `make mismatch`, offset over 300 samples at tt: sample 104 stopped at 20.03 us, 30 ns after
  its enable edge, with "timestep too small" naming the junction of the top-left dummy well,
  while no node had moved by more than 0.5 mV.
- `make crossings`, quiescent at slow_cold and 0.63 V: no operating point with en low, every
  node NaN, naming the same junction.

## Cause
Traced iteration by iteration with a probe: a Verilog-A module that reads six nodes, drives
no current and prints them each time ngspice evaluates it, which for an OSDI device is once per
Newton iteration, rejected steps included (`tools/iteration_probe.va`, its use written at its
top). The stopped decks stop the same way with it.

Offset sample 104 (tt, 0.6 V, 27 C):
- The last accepted point is 20.03 us: enin has fallen to 0.42 V, en is still at -0.4 mV and
  vsrc at 0.2850 V, moving a few microvolts a step. The diode named there is reverse biased
  by 0.285 V, carries -4.4 fA and has 1.0016e-14 S, gmin and 1.6e-17 S of junction.
- The next step, 20.03 to 20.07 us (40 ns, Gear order 2), holds the host inverter's switching.
  Its second iterate puts en at 0.897 V, above the 0.6 V supply, and over the following 56 the
  iterates leave the supplies on the two rails that float while the buffer is off and on the
  nodes hung from them: vsrc from -5.9 to +2.2 V, vssf up to 253 V, vrc 5.2 V, x and y from
  -6.2 to +4.0 V. At iterate 59 vsrc is at -381 V, x at -1.6e4 V and vrc at -4.5e7 V;
  at iterate 60 every node is NaN.
- Nothing recovers from NaN. ngspice cuts the step by 8 and retries in order 1, but the MOS
  models (PSP through OSDI) are evaluated at the previous iterate, which is NaN, and have no
  predictor to replace it. Each of the 11 retries, down to a step of 6.25e-19 s, starts from
  NaN and spends 100 iterations in it. "timestep too small" is the outcome, not the cause: no
  step can converge from NaN. ngspice raises any transient iteration limit below 100 to 100,
  which is why itl4 = 50 changed nothing.
- The named junction failed no test of its own. Its convergence test, |di| < 1e-4 |i| + 1e-12 A,
  holds for any step below 100 V at 1e-14 S. ngspice names the last device whose junction
  limiting (pnjlim) moved the junction voltage and so flagged non-convergence, and does not
  clear that name when NaN follows. All five vsrc junctions limit once vsrc is below about
  -0.78 V (vcrit at 27 C), and the name that stays is that of the first pb_nwell line of the
  wells file, the top-left dummy's (ngspice appears to load a model's instances in the reverse
  of the netlist order). With that junction left out, the quiescent deck below stops in the
  same way and names the next line, xwell_A1_0, a well on in1p.

Quiescent at slow_cold and 0.63 V (0 C):
- The operating point's first two Newton iterates from zero put xhost.gate, the host mirror's
  diode node fed by 40 nA, at -3.5e4 V and then 4.0e9 V, and the third is NaN everywhere.
  (In the first iteration every well junction starts forward biased at its critical voltage,
  which pulls vsrc to -0.79 V; this is ngspice's start for any diode not marked off.)
- Dynamic gmin stepping starts again from zero. vsrc settles at 0.310 V, and at the next
  lowering of gmin jumps to -995 V in one iteration; five iterations later every node is NaN.
- The powerdown bench at the same corner and voltage takes the same path to the same -995 V
  and then completes its gmin stepping; the quiescent bench does not, and its true gmin
  stepping, source stepping and transient operating point end in NaN as well.

Mechanism: while en is low, vsrc and vssf are held by leakage alone, so their rows of the
Jacobian hold leakage conductances of the order of gmin (and C/h in a transient). Nothing
bounds a Newton step on them: junction limiting exists only in ngspice's own diode, and the
PSP models, loaded through OSDI, flag none. Where the circuit changes state within one step
(the enable edge, the supply ramp, or the lowering of gmin in the operating point) the
iterates run off to hundreds of volts, a compact model evaluated there returns NaN, and
ngspice cannot restart from NaN. The well junction on vsrc is a bystander that gets named.

Gear order 2 against backward Euler: a family of 201 runs of the sample-104 deck, tmax from
300 to 500 ns in 1 ns steps, stopped twice under Gear order 2 (tmax 319 and 443 ns, both at
20.03 us with the same junction named) and never under backward Euler (maxord = 1). The probe
on the backward-Euler run of the stopped deck shows the same 40 ns step over the edge, and its
Newton diverging too (vsrc up to 8.8 V) and giving up after 27 iterations, but before any node
was NaN; the step was cut and the edge crossed in steps of 0.1 to 5 ns. Backward Euler's
advantage here is that its diverging iterates never reached NaN, not a convergence the second
order lacks. The outcome of one run is chaotic in the step sequence: the deck with tmax 0.5 us
stops, the same deck with tmax 500 ns, the same value to the last bit or so, runs.

The findings of the earlier runs of the stopped deck fit this: leaving one junction out, a
slower enable edge, another integration method or another stop time change the steps that
land on the edge, and raising gmin to 1e-12 S is still far too little to hold a rail against
a Newton step on it.

## Attempts
1. The junction law written as a behavioural source in place of ngspice's diode element, same
   law and temperature law: sample 104 and the quiescent crossing ran, but cmrr sample 21 of
   the 30 in the sign-off, wake and duty at slow_cold stopped at their enable edges, now naming
   the host mirror's gate. Dropped.
2. An NMOS pull-down on vsrc while the buffer is off, so the rail is driven in both states:
   the quiescent crossing and sample 104 ran, but the power-down current at fast_hot rose from
   14.9 to 18.4 nA (the open header's full drain voltage) and duty at slow_cold then stopped
   at an enable edge on the same dummy junction. Dropped: it costs power-down margin and does
   not remove the stops.
3. One junction a net, summed over its wells, in place of one a well (five on vsrc, four on
   each input): the same diode and capacitor law, written once by the layout script. Offset
   sample 104 ran (0.60 mV) and the quiescent crossing ran (0.774 uW), and so did the two decks
   with only the four dummy junctions left out. But the sign-off's own loop_cm at slow_cold
   then found no operating point (in its AC operating point, with en high and the header
   closed), and the powerdown crossing at slow_cold and 0.63 V, which had met, found none with
   en low, both naming the summed vsrc junction. Dropped: it trades the two stopped runs for
   a stopped row of the sign-off. The stop is not confined to the floating rail, since loop_cm
   stopped with vsrc driven, and points at ngspice's diode element on vsrc rather than at
   the circuit.
4. The four dummy wells on vss in place of vsrc, drawn so by the layout script: the vsrc drops
   of the two dummy columns pass over the dummies without a via, and each column's two dummy
   rings reach a p+ substrate tap in the row gap through one Metal1 stub each; the cell keeps
   its 139.4 x 98.65 um. The wells file leaves out the wells on vss, which have no junction
   voltage, so vsrc keeps one junction, the cascode well's.
   - Ran: offset sample 104 (0.599 mV; its deck is sample 1's of a 30-sample run with seed 104)
     and the quiescent crossing (0.774 uW).
   - Met, as before: loop_cm at slow_cold (75.9 deg), wake and duty at slow_cold (101.5 and
     101.4 us) and fast_hot (54.6 and 54.8 us), powerdown at fast_hot (14.83 nA) and at
     slow_cold and 0.63 V (0.134 nA), cmrr over 30 samples at tt (38.6 dB lowest), offset over
     30 samples at tt (sigma 2.95 mV).
   - pb_input's own sign-off: DRC, LVS, extraction, its bench and its planted fault pass;
     `lock` fails, as it does on the commit before, on a locked limits file this branch does
     not hold.
   - Families: quiescent at slow_cold with vdd from 0.600 to 0.660 V in 1 mV steps ran 61 of 61
     (52 of 61 before, the nine stops naming the top-left dummy junction), though the probe
     shows the same jump of vsrc at a lowering of gmin (to -219 V), recovered; the sample-104
     family of tmax stopped 3 of 201 (tmax 312, 443 and 449 ns, at 20.03 us, naming
     xwell_A1_0), against 2 of 201 before.
   - The whole sign-off (`signoff run signoff/pocketbuffer.toml -j 2`): powerup at slow_cold
     stopped with "timestep too small" at 6.19 us, during the supply ramp (vdd at 0.38 V),
     naming xwell_A1_0; with the dummies on vsrc it meets (107.2 us). The probe shows the same
     runaway: in the 0.5 us step from 6.19 us the iterates crept for nine iterations, the
     tenth put enable at 240 V and vsrc at -4.8 V, the twelfth early at -3.3e4 V and vssf at
     -1.7e3 V, and the thirteenth was NaN.
   Dropped, and the layout put back: like attempt 3, it trades the two stopped runs for a
   stopped row of the sign-off. Taking junctions off the floating rail reshuffles which runs
   stop, at the enable edge as well as in the operating point; it does not remove the stops.
5. The junction written as the kit writes its own n-well junctions (the deep n-well to
   substrate diode): an area diode and a perimeter diode as separate elements, each with
   tnom = 27, level 1, tlev 2, a forward knee current (1.023e-9 A/um2), a series resistance
   (5e5 Ohm um2 and 1e4 Ohm um) and a breakdown (94.7 and 13.54 V), the estimated saturation
   currents kept; the charge stays in the linear capacitor. On the circuit before attempt 4:
   offset sample 104 ran (0.599 mV), the quiescent crossing stopped as before, naming the top-
   left dummy's area diode. Dropped: the junction element is not where the run goes wrong.

6. The operating point's start and the integration, on the split circuit of the four-channel
   variant (pb_biasctl and the channel's pb_power, whose clamps of x, y and vcmfb sit on the
   channel's vssf, so more nodes now hang on a rail that floats while the channel is off):
   - With those clamps on vssf, wake, powerdown and duty at slow_cold and the model bench at
     slow_cold found no operating point. With the junction element started off in the
     operating point (`off` on the diode), all four found it and met their rows
     (`signoff sim signoff/pocketbuffer.toml wake powerdown duty model --corner slow_cold`).
     The junction is reverse biased in every state, so the start at its critical voltage
     served nothing and was what pulled vsrc to -0.79 V in the first iterate.
   - Under Gear order 2, x4_standby at tt stopped 30 ns after channel 0's enable edge, naming
     the top-left dummy's junction and, with the junction element's diode left out for a
     trial, the node early_b of pb_biasctl. It ran under backward Euler (`maxord=1`).
   - Under backward Euler alone, duty at slow_cold then stopped 50 ns after its third wake
     edge. A family of 20 runs of that deck with the time step from 0.400 to 0.495 us: 1 stopped
     under backward Euler, none with backward Euler and `trtol=1`, none with a grid of 5 ns
     breakpoints over every enable edge. `trtol=1` was kept, since it needs no change to the
     testbenches; it doubles the sign-off's simulation time (296 s against 138 s for the
     buffer's rows on 8 cores).
   Kept: the junction starts off, and both configurations run `method=gear maxord=1 trtol=1`.
   Every row of both configurations met with it (`signoff run`, SIGNOFF PASS for each). The
   power-down current did not rise (9.42 nA at fast_hot, against 9.42 nA with Gear order 2
   on the same circuit).

## State
The cause lies outside the junction element, in rails that float under Newton's method and in
ngspice's restart from NaN. Attempt 6 keeps the junction and the circuit and removes the two
triggers that the traces found: the junction's own start in the operating point, and the
second-order step that let the iterates reach NaN at an edge. Both runs that had stopped now
run on the split circuit:
- `make mismatch`: offset over 300 samples at tt, every sample ran (sample 104 gives
  0.43 mV), sigma 2.82 mV; cmrr over 300 samples, every sample ran, least 34.2 dB.
- `make crossings`: all 42 runs ran and met their rows, the quiescent crossing at slow_cold
  and 0.63 V among them (0.749 uW).
Neither run stands in `signoff/pending` any more. The rails still float while a channel is
off, so a deck with other edges could meet the same runaway; the probe in `tools/` shows it
iterate by iterate.
