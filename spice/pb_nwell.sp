* n-well junction of a bulk-driven well

* The kit has no figure for this junction and its MOS model has no well diode, so
* the figures below are estimates for an n-well in a lightly doped p-substrate:
* 0.09 fF/um2 bottom, 0.35 fF/um sidewall, 1e-17 A/um2 and 1e-18 A/um saturation current.
* Instances scale them by the well: area in um2, pj in um.
* Take the capacitance as a linear capacitor at the wells' 0.40 V reverse bias (0.073 fF/um2,
* 0.300 fF/um). Inside the diode it entered ngspice's convergence test with a 1 pA tolerance,
* and transients stopped with 'timestep too small' at an enable edge.
* Fold the sidewall leakage into the area term (1e-18 A/um is 0.1 um of bottom), because the
* diode's own sidewall current made the operating point of vsrc end in NaN at slow_cold.
* Start the diode off in the operating point. The junction is reverse biased in every state,
* and ngspice's default start, every junction forward biased at its critical voltage, pulled
* the rails that float while a channel is off to -0.8 V and sent the iteration off to NaN.
.model pb_nwell_dc d (is=1e-17 n=1.0 eg=1.12 xti=3)
.subckt pb_nwell sub well area=1 pj=1
dj sub well pb_nwell_dc area={area + 0.1 * pj} off
cj well sub {area * 0.0734f + pj * 0.300f}
.ends
