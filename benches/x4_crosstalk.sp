* Four-channel array, crosstalk from channel 0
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

* bias and every channel enabled at 20 us
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
xenbias enin en_bias vddr pb_en_driver
xen0 enin en0 vddr pb_en_driver
xen1 enin en1 vddr pb_en_driver
xen2 enin en2 vddr pb_en_driver
xen3 enin en3 vddr pb_en_driver

* 100 mV differential 1 kHz sine on channel 0 from 400 us; the others hold DC inputs of
* +40, -40 and +20 mV, so that a channel that never woke shows; 1 MOhm each
vinp0 sp0 0 sin(0.4 0.05 1k 400u)
vinn0 sn0 0 sin(0.4 -0.05 1k 400u)
vinp1 sp1 0 0.42
vinn1 sn1 0 0.38
vinp2 sp2 0 0.38
vinn2 sn2 0 0.42
vinp3 sp3 0 0.41
vinn3 sn3 0 0.39
xio0 sp0 sn0 ip0 in0 outp0 outn0 pb_channel_io
xio1 sp1 sn1 ip1 in1 outp1 outn1 pb_channel_io
xio2 sp2 sn2 ip2 in2 outp2 outn2 pb_channel_io
xio3 sp3 sn3 ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vcm vmvcm#branch
tran 2u 5.4m 0 2u uic
let i_vcm = i(vmvcm)
write x4_crosstalk.raw outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vcm i_vcm
.endc
.end
