* Four-channel array, differential loop gain of channel 0
.include spice/pb_array4.sp
.include benches/fixture.sp

* supplies and host reference
vsupply vddr 0 {vdd}
vhost vhost 0 {vdd}
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host4
vmib hostout ibias 0

* vcm from a 0.40 V reference of 100 kOhm output impedance
vcmsrc vcmr 0 0.4
rcm vcmr vcmo 100k
vmvcm vcmo vcm 0

* bias and channel 0 enabled, channels 1 to 3 in bias standby
venon enon 0 0
venoff enoff 0 {vdd}
xenbias enon en_bias vddr pb_en_driver
xen0 enon en0 vddr pb_en_driver
xen1 enoff en1 vddr pb_en_driver
xen2 enoff en2 vddr pb_en_driver
xen3 enoff en3 vddr pb_en_driver

* every input at the common mode through 1 MOhm, every output on 10 pF
vin sq 0 0.4
xio0 sq sq ip0 in0 outp0 outn0 pb_channel_io
xio1 sq sq ip1 in1 outp1 outn1 pb_channel_io
xio2 sq sq ip2 in2 outp2 outn2 pb_channel_io
xio3 sq sq ip3 in3 outp3 outn3 pb_channel_io

* Open channel 0's differential loop as loop_dm does, with antisymmetric sources between
* each output and its feedback input.
vinjp fbp outp0 dc 0 ac 0.5
vinjn fbn outn0 dc 0 ac 0.5 180
xdut ip0 fbp fbn in0 outp0 outn0 outp0 outn0 ip1 in1 outp1 outn1 ip2 in2 outp2 outn2 ip3 in3 outp3 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pb_array4


.control
set num_threads=1
save outp0 outn0 fbp fbn vmvcm#branch vdd vcm en_bias en0 xdut.valid xdut.xbiasctl.early
+ xdut.xchannel0.early xdut.xchannel0.enable xdut.xchannel0.enable_b
+ xdut.xchannel0.release xdut.xchannel0.vsrc xdut.xchannel0.vso xdut.xchannel0.vssf
+ xdut.xchannel0.x xdut.xchannel0.y

* Fall back on a 1 ms pseudo-transient for the operating point. With three channels in
* standby, gmin and source stepping fail at slow_cold, and ngspice's own fallback of 10 us
* ends with vbn still charging and every channel disabled.
optran 1 1 1 1e-6 1e-3 0
op
let i_vcm_na = i(vmvcm) * 1e9
echo "i_vcm_na = $&i_vcm_na"

* Write the enables, the clamp gates and channel 0's rails and x and y at the operating
* point, for the post to check that the transient left the channel fully on.
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let outp_v = v(outp0)
let outn_v = v(outn0)
let en_bias_v = v(en_bias)
let en_v = v(en0)
let valid_v = v(xdut.valid)
let bias_early_v = v(xdut.xbiasctl.early)
let early_v = v(xdut.xchannel0.early)
let enable_v = v(xdut.xchannel0.enable)
let enable_b_v = v(xdut.xchannel0.enable_b)
let release_v = v(xdut.xchannel0.release)
let vsrc_v = v(xdut.xchannel0.vsrc)
let vso_v = v(xdut.xchannel0.vso)
let vssf_v = v(xdut.xchannel0.vssf)
let x_v = v(xdut.xchannel0.x)
let y_v = v(xdut.xchannel0.y)
write op.raw vdd_v vcm_v outp_v outn_v en_bias_v en_v valid_v bias_early_v early_v enable_v enable_b_v
+ release_v vsrc_v vso_v vssf_v x_v y_v
ac dec 20 10 10meg
let outp = v(outp0)
let outn = v(outn0)
write loop_dm.raw outp outn fbp fbn
.endc
.end
