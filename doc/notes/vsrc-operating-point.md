# Operating point of vsrc ended in NaN at slow_cold

## Failure
With the drawn input stage in place, the follow bench at slow_cold found no operating point:
every node came out as NaN and the transient stopped at its first point, naming the junction
of a dummy well on vsrc.

## Cause
The layout adds five wells on vsrc (four dummies and the cascode well), so vsrc gained five
well junctions. With en low, vsrc floats behind the open header, held only by junction
currents of a few femtoamperes at 0 C. The diode's separate sidewall saturation current made
Newton's iteration at that node end in NaN. The same deck ran with the sidewall term removed,
and with gmin raised to 1e-12.

## Fix
The sidewall leakage (1e-18 A/um) is folded into the area term as 0.1 um of bottom area per um
of perimeter, which keeps the leakage of every well unchanged. gmin stays at 1e-14. follow at
slow_cold then gave a gain error of 0.36 % and THD of -58.5 dB
(`signoff sim signoff/pocketbuffer.toml follow --corner slow_cold`, extracted input stage).
