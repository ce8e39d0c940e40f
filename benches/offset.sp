* Input offset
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

* both inputs at 0.40 V through 1 MOhm
vic c 0 0.4
rinp c ip 1meg
rinn c in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
* nodeset only steers the first Newton steps of the operating point; the point found is the circuit's own
.nodeset v(outp)=0.4 v(outn)=0.4
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
