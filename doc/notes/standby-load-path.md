# Standby current through the sinks and the reversed loads

## Failure
The first cut of the array drew 186 nA a channel in bias standby at fast_hot (170 nA at tt,
`x4_standby` in `signoff sim signoff/pocketbuffer_x4.toml`), where the shared bias alone
accounts for about 60 nA a channel.

## Cause
In standby the channel's foot switch is open and gca and gcb are clamped to vdd, while x and
y were clamped to vss as in the single buffer. vbn stays live, so the sinks conduct from gca
into the floating vssf, and the loads, whose gates sit on vbn too, conduct from vssf
backwards into x and y and so into their clamps. About 110 nA a channel flowed from vdd along
that path. In full power-down vbn is clamped, which is why the single buffer never showed it.

## Fix
The clamps of x, y and vcmfb go to the channel's own vssf instead of vss. In standby the
loads, the steered loads, the CMFB diode and the drivers then have no drain-source voltage
and the drivers no gate voltage, and vssf rises until the sinks stop. The standby current is
70 nA a channel at fast_hot and 61 nA at tt, all of it the shared bias. The single buffer's
power-down current at fast_hot fell from 16.4 to 9.4 nA, because the drivers' off-current
from the clamped outputs no longer finds a path to vss.
