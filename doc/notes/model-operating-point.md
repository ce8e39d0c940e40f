# Model runs that found no operating point

## Failure
The closed-loop deck of the model bench holds the transistor buffer and the model in one
circuit. At slow_cold, and after the CMFB sense law was added also at slow_hot, its operating
point failed through gmin and source stepping and ended in "Transient op failed, timestep too
small", with NaN on the transistors' nodes too. The model alone converged in the same deck.

## Cause
The model's exponentials (the reference diode, the input current, the driver, the CMFB diode
and the steered loads) were written with limexp, and still let a Newton step far from the
solution drive very large currents through the model, so the shared matrix took the
transistors with it. Replacing them with a bounded form made slow_cold converge, which points
at them. The fitted cubic of a law made it worse, because outside the swept span its cubic
term can turn upward, which is where slow_hot failed once the sense law was added.

## Fix
Every exponential of the model is continued as a straight line above an argument of 20, and
each fitted law is continued along its tangent outside the swept span of +-0.1 V. Inside the
span nothing changes: the bandwidths stayed within 0.01 % at every corner. All four corners
now find their operating point; a singular-matrix warning at the first iteration is still
printed at slow_cold and is resolved by gmin stepping, so the bench treats only errors and
failed steps as a failed run.
