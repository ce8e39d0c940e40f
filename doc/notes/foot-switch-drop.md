# Bandwidth lost when the bias got a foot switch of its own

## Failure
With pb_power split into pb_biasctl and a channel's pb_power, the bias returning through its
own foot switch (vssb) and the channel through its own (vssf, 2 um wide like the old one),
closed_loop at slow_cold fell from 19.3 to 16.6 kHz
(`signoff sim signoff/pocketbuffer.toml closed_loop --corner slow_cold`).

## Cause
The reference diode's bottom device now sits on vssb and every sink's bottom device on vssf.
The op bench at slow_cold read vssf at 6.8 mV and vssb at 0.7 mV, so each sink lost 6 mV of
gate voltage against the reference, about 18 % of its current in weak inversion. While one
foot switch carried both, its drop was common to the reference and the sinks and cancelled.

## Fix
The channel's foot switch is 4 um wide, which leaves about 3 mV at slow_cold and gives
19.6 kHz. A wider switch buys little bandwidth for more power-down leakage: at 8 um the
bandwidth was 20.7 kHz and the power-down current at fast_hot 17.1 nA, against 16.4 nA at
4 um (both before the clamps of x, y and vcmfb moved to vssf, see the note on the standby
path through the loads). The bias's own foot switch stays 2 um, because it carries 0.12 uA
in the single buffer and 0.24 uA in the array.
