# Operating points and transients that ngspice could not finish

## Failure
Several runs stopped before their analysis. powerup could not find an operating point with
the supply at 0 V. wake at slow_cold, loop_cm at slow_cold and a few offset samples at
slow_cold ended in "Transient op failed, timestep too small". With the offset read at the end
of a wake transient instead, two samples at slow_cold stopped at the en edge with "Timestep
too small" on an input well diode.

## Cause
At 0 V supply every device is off and the Newton iteration has no current to work with. At
slow_cold the default gmin and iteration count let the solver wander in the self-biased
loops. At the en edge several clamps release within 100 ns while the well diodes carry their
series resistance, and the default step control jumped past the edge.

## Fix
powerup starts from the 0 V state with `uic`, which is the physical start of a supply ramp.
The options carry gmin = 1e-14 and itl1 = 1000 for every bench. The offset bench starts from
0 V (`uic`), ramps the supply in 10 us with en low, wakes at 20 us and reads the
differential output at 350 us. Its drift between 250 and 350 us is printed and stays below 0.03 uV. The step was first held to 0.2 us, and went back to 0.5 us once the well junction was mended (see the note on it). Once the read moved to 350 us the cap went to 5 us, which the settled tail allows, and every one of the 30 samples at tt and at fast_hot kept its offset within 0.01 uV.
The op bench, which found no operating point at slow_cold with the inputs at 0.45 V, reads
its margins at the end of the same kind of wake, and gives the DC figures where both run.
With the planted replica fault in place, the DC sweep of the cmrr bench found no operating
point for 13 of 30 samples, so the fault went uncaught. The cmrr bench now ramps the
supply, wakes and sweeps the common mode in a 2 ms ramp, and at tt it gave the DC sweep's
figure (38.43 against 38.42 dB, worst of 30 samples). The ramp now starts at 250 us and takes
1 ms with the step capped at 5 us, and the worst of 30 samples at tt moved from 36.5170 to
36.5168 dB. offset ramps the supply the same way.
No bench uses a nodeset, because seeding the outputs at 0.4 V once steered the solver into
the second DC state described in its own note.
