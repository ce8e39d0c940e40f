* Four-channel array, quiescent power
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

* en_bias and every channel enable rise together at 20 us
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
xenbias enin en_bias vddr pb_en_driver
xen0 enin en0 vddr pb_en_driver
xen1 enin en1 vddr pb_en_driver
xen2 enin en2 vddr pb_en_driver
xen3 enin en3 vddr pb_en_driver

* every input at the common mode through 1 MOhm, every output on 10 pF
vin sq 0 0.4
xio0 sq sq ip0 in0 outp0 outn0 pb_channel_io
xio1 sq sq ip1 in1 outp1 outn1 pb_channel_io
xio2 sq sq ip2 in2 outp2 outn2 pb_channel_io
xio3 sq sq ip3 in3 outp3 outn3 pb_channel_io

xdut ip0 ip1 ip2 ip3 in0 in1 in2 in3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd 0 pocketbuffer_x4

.control
set num_threads=1
save vmvdd#branch vmib#branch vmvcm#branch vdd
tran 1u 400u uic
meas tran i_vdd avg i(vmvdd) from=300u to=400u
meas tran i_ibias avg i(vmib) from=300u to=400u
meas tran i_vcm avg i(vmvcm) from=300u to=400u
meas tran v_vdd avg v(vdd) from=300u to=400u
let power_uw = v_vdd * (i_vdd + i_ibias) * 1e6 / 4
let i_total_na = (i_vdd + i_ibias) * 1e9
let i_vcm_na = i_vcm * 1e9
echo "i_total_na = $&i_total_na"
echo "i_vcm_na = $&i_vcm_na"
echo "power_uw = $&power_uw"
.endc
.end
