# Loop benches of the array found no working point at slow_cold

## Failure
`x4_loop_dm` and `x4_loop_cm` at slow_cold ended with "loop gain is below one at the lowest
frequency".

## Cause
Their operating point, with three channels in standby, failed in gmin and source stepping,
and ngspice's fallback, a pseudo-transient of 10 us, stopped while the reference was still
charging vbn: vbn at 90 mV, bias valid low and every channel disabled. The AC run then
measured a buffer that was off.

## Attempts
1. `rshunt=1e12` on every node for the whole configuration: the pseudo-transient still ended
   in the same state, and the 0.4 pA that the shunt drew from each input swamped the
   femtoampere input current that the model bench fits at slow_cold. Dropped.
2. `rshunt=1e10` in the two decks alone: the point converged, but the 10 GOhm on vbn, which the
   long pass device in pb_bias feeds, moved the bias and the loop's unity-gain frequency by
   5 %. Dropped.
3. `rshunt=1e11` in the two decks: slow_cold converged and tt then failed. Dropped.

## Fix
The two decks set `optran 1 1 1 1e-6 1e-3 0`: where the ordinary steps fail, the fallback
pseudo-transient runs 1 ms, long enough for the bias to settle and the channel to wake. At
slow_cold the differential loop then reads 17.7 kHz and 85.1 deg, as the single buffer's
loop_dm does (17.4 kHz, 85.5 deg); the other corners converge without the fallback and their
figures did not change.
