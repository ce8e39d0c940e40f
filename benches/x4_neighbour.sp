* Four-channel array, running channels while a neighbour switches
.include spice/pb_array4.sp
.include spice/pocketbuffer_x4.sp
.include benches/fixture.sp

* supplies and host reference, ramped in 10 us from 0 V
vsupply vddr 0 pwl(0 0 10u {vdd})
vhost vhost 0 pwl(0 0 10u {vdd})
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host4
vmib hostout ibias 0

* vcm from a 0.40 V reference of 100 kOhm output impedance
vcmsrc vcmr 0 0.4
rcm vcmr vcmo 100k
vmvcm vcmo vcm 0

* bias, channels 1 and 2 from 20 us, channel 3 in standby; channel 0 wakes at 400 and
* 800 us and returns to standby at 650 and 1050 us, 100 ns edges
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
venoff enoff 0 pwl(0 0 10u {vdd})
venin0 enin0 0 pwl(0 0 10u {vdd} 400u {vdd} 400.1u 0 650u 0 650.1u {vdd} 800u {vdd} 800.1u 0 1050u 0 1050.1u {vdd})
xenbias enin en_bias vddr pb_en_driver
xen0 enin0 en0 vddr pb_en_driver
xen1 enin en1 vddr pb_en_driver
xen2 enin en2 vddr pb_en_driver
xen3 enoff en3 vddr pb_en_driver

* channels 0 and 1 at +100 mV, channel 2 at -100 mV, channel 3 at the common mode, 1 MOhm each
vhigh sh 0 0.45
vlow sl 0 0.35
vmid sq 0 0.4
xio0 sh sl ip0 in0 outp0 outn0 pb_channel_io
xio1 sh sl ip1 in1 outp1 outn1 pb_channel_io
xio2 sl sh ip2 in2 outp2 outn2 pb_channel_io
xio3 sq sq ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save outp0 outn0 outp1 outn1 outp2 outn2 sh sl vcm en0 vmvcm#branch
tran 0.5u 1.3m uic
let i_vcm = i(vmvcm)
let sp0 = v(sh)
let sn0 = v(sl)
let sp1 = v(sh)
let sn1 = v(sl)
let sp2 = v(sl)
let sn2 = v(sh)
write x4_neighbour.raw outp0 outn0 outp1 outn1 outp2 outn2 sp0 sn0 sp1 sn1 sp2 sn2 vcm en0 i_vcm
.endc
.end
