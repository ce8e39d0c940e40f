* Four-channel array, closed-loop response of channel 0
.include spice/pb_array4.sp
.include spice/pocketbuffer_x4.sp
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

* bias and every channel enabled
venin enin 0 0
xenbias enin en_bias vddr pb_en_driver
xen0 enin en0 vddr pb_en_driver
xen1 enin en1 vddr pb_en_driver
xen2 enin en2 vddr pb_en_driver
xen3 enin en3 vddr pb_en_driver

* differential AC drive on channel 0, the other inputs at the common mode, 1 MOhm each
vinp0 sp0 0 dc 0.4 ac 0.5
vinn0 sn0 0 dc 0.4 ac 0.5 180
vin sq 0 0.4
xio0 sp0 sn0 ip0 in0 outp0 outn0 pb_channel_io
xio1 sq sq ip1 in1 outp1 outn1 pb_channel_io
xio2 sq sq ip2 in2 outp2 outn2 pb_channel_io
xio3 sq sq ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save outp0 outn0 vmvcm#branch vdd vcm en_bias en0 xdut.xarray.valid xdut.xarray.xbiasctl.early
+ xdut.xarray.xchannel0.early xdut.xarray.xchannel0.enable xdut.xarray.xchannel0.enable_b
+ xdut.xarray.xchannel0.release xdut.xarray.xchannel0.vsrc xdut.xarray.xchannel0.vso
+ xdut.xarray.xchannel0.vssf xdut.xarray.xchannel0.x xdut.xarray.xchannel0.y

* Fall back on a 1 ms pseudo-transient for the operating point, as the loop benches do. On the
* drawn channel gmin and source stepping fail at slow_cold, and ngspice's own fallback of
* 10 us ends with every channel still disabled.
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
let valid_v = v(xdut.xarray.valid)
let bias_early_v = v(xdut.xarray.xbiasctl.early)
let early_v = v(xdut.xarray.xchannel0.early)
let enable_v = v(xdut.xarray.xchannel0.enable)
let enable_b_v = v(xdut.xarray.xchannel0.enable_b)
let release_v = v(xdut.xarray.xchannel0.release)
let vsrc_v = v(xdut.xarray.xchannel0.vsrc)
let vso_v = v(xdut.xarray.xchannel0.vso)
let vssf_v = v(xdut.xarray.xchannel0.vssf)
let x_v = v(xdut.xarray.xchannel0.x)
let y_v = v(xdut.xarray.xchannel0.y)
write op.raw vdd_v vcm_v outp_v outn_v en_bias_v en_v valid_v bias_early_v early_v enable_v enable_b_v
+ release_v vsrc_v vso_v vssf_v x_v y_v
ac dec 20 10 1meg
let outp = v(outp0)
let outn = v(outn0)
write closed_loop.raw outp outn
.endc
.end
