# Power-down sequencing changes in pb_power

## Failure
With the foot switch driven by the internal enable, vbn could not settle before the
bias-valid detector was asked to decide, because vssf floated until the same enable that the
detector was to produce. The detector then stayed low. The first output clamps also left
a hold error at the outputs when en was low.

## Cause
The bias mirror and the detector both return to vssf, so the foot switch must close before
the detector can see a valid bias. The first output clamps were too small to hold the outputs
at vcm against the output stage.

## Fix
The foot switch closes on the early enable, the detector's unit device has its source on
vssf like the mirror it copies, and the output clamps are PMOS of w = 20 um, l = 0.5 um in
two fingers.
