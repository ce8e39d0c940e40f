# Probes below the channel

## Failure
`x4_loop_dm` and `x4_loop_cm` stopped with "no writable vector found" at every corner: they
read `xdut.xchannel0.xpower.early`, `enable`, `enable_b` and `release`, and those nodes no
longer exist once pb_power brings them out as ports, since ngspice then names each by the
channel's net. The op bench read `xdut.xfdda.xchannel.xinput.da1`, a node inside pb_input,
which the drawn channel's flat extraction would name `xinput_da1`, and the sign-off renames a
probed node only where the deck instantiates the drawn cell itself.

## Cause
The benches probed through the channel's leaves, so each probe held for one view of the
channel only.

## Fix
Every probed node is a net of the channel's own level, so one path serves the schematic and
the drawn channel. The array's loop benches read `xdut.xchannel0.early` and the other three
by the channel's nets. da1, the drain of cell A's main device, is a port of pb_input (last in
its port order, labelled on its bus in the layout) and a net of pb_channel, and the op bench
reads `xdut.xfdda.xchannel.da1`. The remaining probes below the channel (vsrc, vso, vssf, x,
y, gca, gcb, gcc, vcmfb) were already channel nets.
