# NMOS unit current depends on finger width

## Failure
The first mirrors mixed finger widths for the same total width, and the copies did not
carry the currents their finger counts promised. At tt, with 0.2 V on the gate and 0.3 V on
the drain, an l = 10 um NMOS of w = 10 um drawn as four fingers carries 44 % less current
than the same width drawn as one finger, so sinks, loads and the bias diode with other
finger widths disagree by far more than any mismatch.

## Cause
The model's width dependence (narrow-width and edge effects per finger) makes the current
density of a finger a function of its own width, not only of W/L.

## Fix
Every NMOS mirror device is built from one unit finger of 2.5 um by 10 um, and a ratio is
a count of such fingers (ng = 2, 4, 8). The diode, the sinks, the loads and the CMFB
devices all use that unit.
