* Power-up with enable high
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

* supplies ramped in 10 us, host reference
vsupply vddr 0 pwl(0 0 10u {vdd})
vhost vhost 0 pwl(0 0 10u {vdd})
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* en follows the supply ramp
venin enin 0 0
xen enin en vddr pb_en_driver

* inputs at 0.45 and 0.35 V through 1 MOhm
vinp sp 0 0.45
vinn sn 0 0.35
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn vcm ip in xdut.xfdda.xchannel.vsrc
tran 0.5u 250u uic
let vsrc = v(xdut.xfdda.xchannel.vsrc)
write powerup.raw outp outn vcm ip in vsrc
.endc
.end
