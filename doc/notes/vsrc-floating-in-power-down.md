# Runs that stop on a vsrc well junction

## Failure
With the drawn input stage, two runs outside the sign-off's own set stopped on the junction of
a well tied to vsrc (the four dummy wells and the cascode well):
- `make mismatch`, offset over 300 samples at tt: sample 104 stopped at 20.03 us, 30 ns after
  its enable edge, with "timestep too small" naming the junction of the top-left dummy well,
  while no node had moved by more than 0.5 mV.
- `make crossings`, quiescent at slow_cold and 0.63 V: no operating point with en low, every
  node NaN, naming the same junction.

## What was found
While en is low the header is open and nothing else drives vsrc, so the rail floats, held at
about 0.28 V by leakage of picoamperes, and less at 0 C. Runs of the stopped sample-104 deck,
one change in each:
- that one dummy well's junction left out: ran;
- gmin raised from 1e-14 to 1e-12, or itl4 from 10 to 50: stopped as before;
- an enable edge of 1 us in place of 0.1 us: ran here, but the deck of offset sample 216 from
  attempt 1 below, which had stopped at its edge, stopped in the middle of the slower edge;
- backward Euler (Gear order 1) or the trapezoidal rule in place of Gear order 2: ran.

The stops come at enable edges under Gear order 2 on a node that leakage alone holds; the
iteration itself was not traced, so the cause is not pinned down.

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

## State
The circuit and the junction model are as before these three attempts. Every run of the sign-off
itself ran (`signoff run signoff/pocketbuffer.toml`); the two stopped runs are recorded in
`doc/results/mismatch.txt` and `doc/results/crossings.txt` and listed in `signoff/pending`.
