* Differential loop gain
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

* Open the differential loop with antisymmetric sources between each output and its
* feedback input. They carry no DC, so the operating point is the closed-loop one, and
* the bulk inputs they drive load the outputs far less than the 10 pF.
vinjp fbp outp dc 0 ac 0.5
vinjn fbn outn dc 0 ac 0.5 180
xdut ip fbp fbn in outp outn outp outn vcm en ibias vdd 0 pb_fdda

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn fbp fbn
ac dec 20 10 10meg
write loop_dm.raw outp outn fbp fbn
.endc
.end
