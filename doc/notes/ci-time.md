# CI time on the drawn channel

## Failure
With the channel drawn and simulated from its flat extraction, `signoff run` took 107
CPU-minutes on the buffer and 78 on the array, against 100 for the whole of `.ci/run`. The
30-sample offset and cmrr transients (about 60 runs of 32 s and 30 of 52 s), the replica
fault's rerun of the 30 cmrr samples, x4_neighbour (4 runs of about 6 min) and the wake-type
benches of the array made up most of it.

## Cause
Each time step costs more on the extraction, and most steps of a run fall around the supply
ramp and the enable edges, so a run's cost follows its edges more than its length.

## Attempts
1. The cmrr ramp runs 1 ms from 250 us instead of 2 ms from 400 us, with a 5 us step cap: the
   30-sample figure is unchanged (36.517 dB, tt sample 7) at 34 s a run.
2. The offset transient ends at 350 us with a 5 us step cap: the sigma is unchanged
   (3.400 mV), but a run still takes 32 s, because its steps sit in the wake.
3. The offset taken from a DC operating point with en high and a checked 1 ms fallback: 26 s
   at tt, and at fast_hot the fallback itself stopped with "timestep too small". Dropped.
4. The array's loop benches with a 0.5 ms pseudo-transient in place of 1 ms: the same margin
   within 0.01 deg, but 269 s at slow_cold, no faster. Dropped.
5. The replica fault is aimed at a nominal CMRR row at tt (101.5 dB without the fault, 12.8 dB
   with it), one run in place of 30, and the vrc clamp fault at the common-mode margin at
   fast_hot alone (57.5 deg without it, 41.4 deg with it), one run in place of four.
6. The wake benches end 250 us after their edge (the slowest settling is 120 us at
   slow_cold), and x4_neighbour switches channel 0 at 400, 650, 800 and 1050 us and ends at
   1.3 ms: 0.622 and 0.442 mV at slow_cold and tt as before, at 308 s a run.

## Fix
Attempts 1, 2, 5 and 6 stand. The configurations run side by side in `make check`, and each
prints its wall and CPU time. The README gives the figures of the last `.ci/run`.
