# Output common mode off vcm, and the gain error it causes

## Failure
With two of eight load units steered by the CMFB, the follow bench read a gain error of
1.61 % at fast_hot against the 1 % of the specification's follow_gain row
(`signoff sim signoff/pocketbuffer.toml follow --corner fast_hot`). The output common mode
sat 14.3 mV below vcm. Earlier, a one-of-eight split had been too weak for the CMFB to hold
the outputs at all corners, which is why the split was two of eight.

## Cause
The input cells draw the current of their sinks, whose drains sit at gca (0.45 V at
fast_hot, 0.22 V at slow_cold), while the loads sit at x (0.17 to 0.28 V). A stack of four
l = 10 um devices still changes its current by about 4 % over that Vds difference, so the
first stage is out of balance by about six unit fingers' worth of that error. The CMFB can
only correct it by moving the sense wells, and its transconductance is set by the steered
current, so the output common mode moved by about 14 mV. The feedback pair of each cell then
runs at another bulk voltage than the input pair, and their gm differ by the gain error.

## Attempts
1. Four of eight units steered, steered stacks as long as the fixed ones. The gain error fell
   to 0.62 % at fast_hot, but the common-mode phase margin fell to 36.7 degrees at fast_hot
   (`loop_cm --corner fast_hot`), because the vcmfb node now carried 1000 um2 of gate.
2. Four of eight, steered devices and the CMFB diode in a two-high stack of four fingers.
   The common-mode margin came back (58.5 degrees at fast_hot), but the wake bench at
   fast_hot ended with a dead output: the power-down clamp ties vcmfb to vbn, and the
   shorter stack then drew twice the current from vbn.
3. Four of eight, steered devices as a two-high stack of two fingers and the CMFB diode as a
   two-high stack of one finger. At vcmfb = vbn the steered part now carries its nominal
   80 nA, and the diode-to-load ratio is exactly 1 to 2.

## Fix
Attempt 3 is the design. At every corner the gain error is at most 0.54 % and the
common-mode phase margin at least 62 degrees (`signoff sim` of follow and loop_cm at each
corner, schematic, with the vcmfb seed described in the note on a second DC state). The
smaller steered devices raise the offset sigma at tt from 2.1 to 3.3 mV, well inside the
10 mV stretch row.
