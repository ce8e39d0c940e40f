* Four-channel array, full power-down current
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

* en_bias held low and every channel enable high (channel_enables=1), the state of full
* power-down that leaves the channels' own enables the most to do; channel_enables=0 holds
* them low too
.param channel_enables=1
venin enin 0 pwl(0 0 10u {vdd})
venon enon 0 pwl(0 0 10u {vdd * (1 - channel_enables)})
xenbias enin en_bias vddr pb_en_driver
xen0 enon en0 vddr pb_en_driver
xen1 enon en1 vddr pb_en_driver
xen2 enon en2 vddr pb_en_driver
xen3 enon en3 vddr pb_en_driver

* inputs at 0.45 and 0.35 V through 1 MOhm, channel 0's pin currents measured
vinp sp 0 0.45
vinn sn 0 0.35
vminp sp spm 0
vminn sn snm 0
xio0 spm snm ip0 in0 outp0 outn0 pb_channel_io
xio1 sp sn ip1 in1 outp1 outn1 pb_channel_io
xio2 sp sn ip2 in2 outp2 outn2 pb_channel_io
xio3 sp sn ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save vmvdd#branch vmib#branch vmvcm#branch vminp#branch vminn#branch
tran 1u 300u uic
let i_vdd = i(vmvdd)
let i_ibias = i(vmib)
let i_vcm = i(vmvcm)
let i_inp = i(vminp)
let i_inn = i(vminn)
write powerdown.raw i_vdd i_ibias i_vcm i_inp i_inn
.endc
.end
