* Quiescent power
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

* en rises at 10 us
venin enin 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
xen enin en vddr pb_en_driver

* inputs at the common mode through 1 MOhm
vinp sp 0 0.4
vinn sn 0 0.4
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save vmvdd#branch vmib#branch vdd
tran 1u 400u
meas tran i_vdd avg i(vmvdd) from=300u to=400u
meas tran i_ibias avg i(vmib) from=300u to=400u
meas tran v_vdd avg v(vdd) from=300u to=400u
let power_uw = v_vdd * (i_vdd + i_ibias) * 1e6
let i_total_na = (i_vdd + i_ibias) * 1e9
echo "i_total_na = $&i_total_na"
echo "power_uw = $&power_uw"
.endc
.end
