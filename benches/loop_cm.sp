* Common-mode loop gain
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

* supplies and host reference
vsupply vddr 0 {vdd}
vhost vhost 0 {vdd}
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* enable held high
venin enin 0 0
xen enin en vddr pb_en_driver

* inputs at the common mode through 1 MOhm
vinp sp 0 0.4
vinn sn 0 0.4
rinp sp ip 1meg
rinn sn in 1meg

* Open the common-mode loop with equal sources between each output and every input it
* drives: its sense input and its feedback input. Gate leakage of the input devices gives
* the feedback inputs a weak common-mode path of their own, so a break at the sense inputs
* alone would miss part of the loop. The differential loop stays closed, and the sources
* carry no DC, so the operating point is the closed-loop one.
vinjp fbp outp dc 0 ac 0.5
vinjn fbn outn dc 0 ac 0.5
xdut ip fbp fbn in fbp fbn outp outn vcm en ibias vdd 0 pb_fdda

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn fbp fbn
ac dec 20 10 10meg
write loop_cm.raw outp outn fbp fbn
.endc
.end
