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
save outp outn fbp fbn vdd vcm en xdut.valid xdut.xbiasctl.early xdut.xchannel.early xdut.xchannel.enable
+ xdut.xchannel.enable_b xdut.xchannel.release xdut.xchannel.vsrc xdut.xchannel.vso xdut.xchannel.vssf
+ xdut.xchannel.x xdut.xchannel.y

* Fall back on a 1 ms pseudo-transient for the operating point. On the drawn channel gmin and
* source stepping fail at slow_cold, and ngspice's own fallback left the loop unbiased there.
optran 1 1 1 1e-6 1e-3 0
op

* Write the enables, the clamp gates and the channel's rails and x and y at the operating
* point, for the post to check that the transient left the channel fully on.
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let outp_v = v(outp)
let outn_v = v(outn)
let en_bias_v = v(en)
let en_v = v(en)
let valid_v = v(xdut.valid)
let bias_early_v = v(xdut.xbiasctl.early)
let early_v = v(xdut.xchannel.early)
let enable_v = v(xdut.xchannel.enable)
let enable_b_v = v(xdut.xchannel.enable_b)
let release_v = v(xdut.xchannel.release)
let vsrc_v = v(xdut.xchannel.vsrc)
let vso_v = v(xdut.xchannel.vso)
let vssf_v = v(xdut.xchannel.vssf)
let x_v = v(xdut.xchannel.x)
let y_v = v(xdut.xchannel.y)
write op.raw vdd_v vcm_v outp_v outn_v en_bias_v en_v valid_v bias_early_v early_v enable_v enable_b_v
+ release_v vsrc_v vso_v vssf_v x_v y_v
ac dec 20 10 10meg
write loop_dm.raw outp outn fbp fbn
.endc
.end
