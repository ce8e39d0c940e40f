* Duty-cycled wake
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

.param toff=100u
.param ton=400u
.param cycles=4
.csparam tstop={cycles*(toff+ton)}

* supplies and host reference
vsupply vddr 0 {vdd}
vhost vhost 0 {vdd}
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* en low for toff, then high for ton, each cycle; 100 ns edges from the host inverter
venin enin 0 pulse({vdd} 0 {toff} 100n 100n {ton-100n} {toff+ton})
xen enin en vddr pb_en_driver

* differential input of +-100 mV about 0.40 V, its sign swapped halfway through each power-down
vinp sp 0 pulse(0.45 0.35 {toff+ton+toff/2} 1u 1u {toff+ton-1u} {2*(toff+ton)})
vinn sn 0 pulse(0.35 0.45 {toff+ton+toff/2} 1u 1u {toff+ton-1u} {2*(toff+ton)})
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn vcm ip in sp sn en xdut.xfdda.xchannel.vsrc
tran 0.5u $&tstop
let vsrc = v(xdut.xfdda.xchannel.vsrc)
write duty.raw outp outn vcm ip in sp sn en vsrc
.endc
.end
