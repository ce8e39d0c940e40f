* Four-channel array, wake from full power-down
.include spice/pb_array4.sp
.include spice/pocketbuffer_x4.sp
.include benches/fixture.sp

.param toff=100u
.csparam tstop={toff+250u}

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

* en_bias and every channel enable low for toff, then 100 ns edges together
venin enin 0 pwl(0 0 10u {vdd} {toff} {vdd} {toff+100n} 0)
xenbias enin en_bias vddr pb_en_driver
xen0 enin en0 vddr pb_en_driver
xen1 enin en1 vddr pb_en_driver
xen2 enin en2 vddr pb_en_driver
xen3 enin en3 vddr pb_en_driver

* each channel at its own input through 1 MOhm: +100, -100, +60 and -40 mV about 0.40 V
vinp0 sp0 0 0.45
vinn0 sn0 0 0.35
vinp1 sp1 0 0.35
vinn1 sn1 0 0.45
vinp2 sp2 0 0.43
vinn2 sn2 0 0.37
vinp3 sp3 0 0.38
vinn3 sn3 0 0.42
xio0 sp0 sn0 ip0 in0 outp0 outn0 pb_channel_io
xio1 sp1 sn1 ip1 in1 outp1 outn1 pb_channel_io
xio2 sp2 sn2 ip2 in2 outp2 outn2 pb_channel_io
xio3 sp3 sn3 ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vcm en0 vmvcm#branch
tran 0.5u $&tstop uic
let i_vcm = i(vmvcm)
write x4_wake.raw outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vcm en0 i_vcm
.endc
.end
