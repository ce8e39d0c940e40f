# Model bench ignored schematic_wires

## Failure
In the schematic column (`--schematic --at schematic_wires=1`) the model bench's block runs
took none of the estimates of the wires inside the drawn leaves. On the recorded schematic run
at tt, x carried 256.44 fF, which holds the 20 fF estimate between the leaves and not the
15 fF inside pb_input, and the output 59.4 fF, which holds the 50 fF on outp and not the 10 fF
on the Cc link.

## Cause
The bench's decks include the sign-off's header, which sets the run's parameters, and then the
levels, whose own `.param schematic_wires=0` comes later. ngspice keeps the last value, so the
estimates stayed at zero. The plain decks were not affected, because the sign-off sets the
parameters again at their end.

## Fix
`pbmodel.decks` repeats the header's `.param` lines after the levels. The schematic run at tt
now carries 280.79 fF on x and 60.06 fF on the output, and its figures move: model against
transistors from 1.89 to 1.94 %, the model's bandwidth from 24.58 to 24.63 kHz. The extracted
runs, whose header sets no `schematic_wires`, are unchanged.
