# Model without distortion, and where the buffer's distortion comes from

## Failure
The first model, with the cells' large-signal law but a linear CMFB, matched the follow
record's gain error at 0.36 and 0.44 V within 0.2 points at tt, but gave a THD of -82 dB
against the transistors' -56.4 and -57.6 dB (`signoff sim signoff/pocketbuffer.toml
model_follow --corner tt --at vic=0.36,0.44`).

## Cause
The input law cannot make that distortion. Its third-order terms in the input pair and in the
feedback pair cancel when both sit near the same bulk voltage, and the first stage sees only
the loop's error voltage of about 2 mV at 1 kHz. The distortion comes from the CMFB. The sense
devices' currents add as g(outp) + g(outn), which is even in the differential output, so a
100 mV full-scale output raises the sense current by about 4 % at twice the tone's frequency.
The loop answers with an output common-mode ripple of about 8 mV at 2 kHz (ocm_dev_mv of the
follow bench). The feedback pair's bulks carry that ripple, and since the gain moves with their
bulk voltage (about 0.7 % per 10 mV at tt), the ripple modulates the gain at 2 kHz, which puts
a third harmonic on the 1 kHz output.

## Fix
The model's CMFB sense pair has its own measured law, ln g as a cubic in the sense bulk less
vcm, fitted on pb_cmfb over +-0.1 V. At tt the model now gives -57.0 and -57.4 dB against
-56.4 and -57.6 dB, and a common-mode ripple of 8.6 and 7.7 mV against 8.5 and 8.1 mV. The
buffer's THD is therefore set by the CMFB's even-order sense law and the common-mode loop
gain at 2 kHz, and not by the input pair.
