* Power-down current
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

* en held low
venin enin 0 {vdd}
xen enin en vddr pb_en_driver

* inputs at 0.45 and 0.35 V through 1 MOhm, pin currents measured
vinp sp 0 0.45
vinn sn 0 0.35
rinp sp ipr 1meg
rinn sn inr 1meg
vminp ipr ip 0
vminn inr in 0

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save vmvdd#branch vmib#branch vmvcm#branch vminp#branch vminn#branch
tran 1u 300u
let i_vdd = i(vmvdd)
let i_ibias = i(vmib)
let i_vcm = i(vmvcm)
let i_inp = i(vminp)
let i_inn = i(vminn)
write powerdown.raw i_vdd i_ibias i_vcm i_inp i_inn
.endc
.end
