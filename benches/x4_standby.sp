* Four-channel array, wake from bias standby
.include spice/pb_array4.sp
.include spice/pocketbuffer_x4.sp
.include benches/fixture.sp

.param tstandby=300u
.csparam tstop={tstandby+250u}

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

* en_bias from 20 us, every channel in standby; channel 0 wakes at tstandby, 100 ns edge
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
venin0 enin0 0 pwl(0 0 10u {vdd} {tstandby} {vdd} {tstandby+100n} 0)
venoff enoff 0 pwl(0 0 10u {vdd})
xenbias enin en_bias vddr pb_en_driver
xen0 enin0 en0 vddr pb_en_driver
xen1 enoff en1 vddr pb_en_driver
xen2 enoff en2 vddr pb_en_driver
xen3 enoff en3 vddr pb_en_driver

* channel 0 at +100 mV, the others at 0.45 and 0.35 V too, 1 MOhm each
vinp sp 0 0.45
vinn sn 0 0.35
xio0 sp sn ip0 in0 outp0 outn0 pb_channel_io
xio1 sp sn ip1 in1 outp1 outn1 pb_channel_io
xio2 sp sn ip2 in2 outp2 outn2 pb_channel_io
xio3 sp sn ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save outp0 outn0 sp sn vcm en0 vmvdd#branch vmib#branch vmvcm#branch
tran 0.5u $&tstop uic
let i_vdd = i(vmvdd)
let i_ibias = i(vmib)
let i_vcm = i(vmvcm)
let sp0 = v(sp)
let sn0 = v(sn)
write x4_standby.raw outp0 outn0 sp0 sn0 vcm en0 i_vdd i_ibias i_vcm
.endc
.end
