# Wake transients stopped at the enable edge on a well diode

## Failure
Duty-cycle and offset runs stopped with "timestep too small" at an enable edge, naming an
input-well diode as the trouble. The offset bench at slow_cold with a 0.5 us step lost sample 3
of 30 at 20.05 us, 50 ns after its en edge, while nothing on the well node moved by more than a
few microvolts. Whether a run stopped depended on the step sequence: the same deck passed with
another stop time, and the diode's 300 kOhm series resistance made it pass in one sequence and
stop in another. The offset bench had been given a 0.2 us step to get round it.

## Cause
The well junction's charge sat inside the diode element. ngspice's diode convergence test
compares the diode's current, its charging current included, with reltol times that current
plus abstol (1 pA). The well node sits behind 1 MOhm, its junction holds about 45 fF, and once
one Newton failure cuts the step, the charging conductance C/h grows with every cut until the
test can't be met on the node's numerical noise, so the step collapses. The series resistance
only moved the same capacitance to an internal node.

## Fix
The junction is split: a diode for the reverse leakage and a linear capacitor for the charge,
taken at the wells' 0.40 V reverse bias (0.073 fF/um2 and 0.300 fF/um, within 2 % of the
junction law over the 0.35 to 0.45 V input range). The series resistance is gone, since a few
kOhm of well resistance is nothing beside the 1 MOhm source. offset, cmrr and op went back to
the 0.5 us step of wake and powerup. Runs with the split junction: offset over 30 samples at
slow_cold with the 0.5 us step and no stop, and four duty cycles at each corner (100 us off,
the input's sign swapped while off) settling in 54 to 91 us after every enable edge
(`signoff sim signoff/pocketbuffer.toml duty --corner CORNER`, schematic input stage).
