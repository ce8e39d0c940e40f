# Common-mode loop read a positive DC loop gain

## Failure
The first loop_cm deck broke the loop only at the CMFB sense inputs and read a DC loop gain
of -110, a positive feedback loop, although the buffer settled to its common mode in every
transient run.

## Cause
The outputs also reach the feedback inputs of both input cells. Through the replica node
and the gate leakage of the bulk-driven devices, the common mode of those inputs gives a
weak path of its own. With the sense inputs broken and the feedback inputs left closed,
the deck measured a different loop from the one the circuit has.

## Fix
The deck injects the common-mode test signal between the outputs and every input that the
outputs drive: both sense inputs and both feedback inputs. The operating point is not
moved because the injection sources have zero DC value.
