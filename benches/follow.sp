* Full-scale sine after wake-up
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

.param vic=0.4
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

* 100 mV differential 1 kHz sine from 400 us, through 1 MOhm
vinp sp 0 sin({vic} 0.05 1k 400u)
vinn sn 0 sin({vic} -0.05 1k 400u)
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn vcm sp sn
tran 2u 5.4m 0 2u
write follow.raw outp outn vcm sp sn
.endc
.end
