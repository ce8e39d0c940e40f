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
save outp0 outn0 vmvcm#branch
op
let i_vcm_na = i(vmvcm) * 1e9
echo "i_vcm_na = $&i_vcm_na"
ac dec 20 10 1meg
let outp = v(outp0)
let outn = v(outn0)
write closed_loop.raw outp outn
.endc
.end
