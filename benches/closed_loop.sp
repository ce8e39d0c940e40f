* Closed-loop response through 1 MOhm sources into 10 pF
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

* differential AC drive through 1 MOhm per input
vinp sp 0 dc 0.4 ac 0.5
vinn sn 0 dc 0.4 ac 0.5 180
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn
ac dec 20 10 1meg
write closed_loop.raw outp outn
.endc
.end
