# Operating points that ngspice could not find

## Failure
Three benches stopped before their analysis: powerup with the supply at 0 V, wake at
slow_cold, and loop_cm and offset at slow_cold once the steered load was made shorter. Each
log ends in "Transient op failed, timestep too small".

## Cause
At 0 V supply every device is off and the Newton iteration has no current to work with.
At slow_cold the self-biased loops (replica nodes, CMFB, vbn) have a second, all-off
solution, and the default gmin and iteration count let the solver wander between them.

## Fix
powerup starts from the 0 V state with `uic`, which is the physical start of a supply ramp.
The options carry gmin = 1e-14 and itl1 = 1000 for every bench. The benches that start from
an operating point set `.nodeset` of 0.4 V on both outputs, which only steers the first
Newton steps, and the operating point found is the circuit's own (the figures at the other
corners did not change).
