* Input current at 0.35 V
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

* enable held high
venin enin 0 0
xen enin en vddr pb_en_driver

* both inputs held at 0.35 V, pin currents measured
vinp sp 0 0.35
vinn sn 0 0.35
vminp sp ip 0
vminn sn in 0

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
op
let iinp = i(vminp)
let iinn = i(vminn)
write input_current.raw iinp iinn
.endc
.end
