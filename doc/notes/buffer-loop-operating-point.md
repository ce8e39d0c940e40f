# Loop and closed-loop benches found no working point on the drawn channel

## Failure
With the drawn channel and the drawn bias in `signoff/pocketbuffer.toml`, `loop_cm` at
slow_cold ended with "loop gain is below one at the lowest frequency", and the row had no
value. The other three corners and `loop_dm` at every corner gave their figures. In
`signoff/pocketbuffer_x4.toml`, `x4_closed_loop` at slow_cold read a low-frequency gain of
4.7e-8 and ended with "response never falls 3 dB in the swept range".

## Cause
The operating point failed in gmin and source stepping, as the array's loop benches did
at slow_cold, and ngspice's own fallback, a pseudo-transient of 10 us, stopped before the
bias was valid. The AC run then measured a channel that was still off. On the five
extracted leaves the same point had converged without the fallback.

## Fix
`loop_dm` and `loop_cm` take the array's approach: `optran 1 1 1 1e-6 1e-3 0` lets the
fallback run 1 ms, and the decks write the enables, the clamp gates, the channel's rails and
x and y at the operating point, which the post checks (`--operating-point`). At slow_cold
the common-mode loop then reads 18.4 kHz and 71.5 deg, and the differential loop 85.4 deg.
At fast_hot, where both margins are lowest, the figures are 57.6 and 78.1 deg.
`x4_closed_loop` takes the same fallback and check on channel 0 and reads 20.0 kHz at
slow_cold. pbmeas's closed-loop post takes `--operating-point` as the loop posts do.
