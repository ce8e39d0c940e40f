* Input-referred noise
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

* Drive both inputs from one differential source so that .noise refers every
* contribution to it. The 1 MOhm source resistors are noiseless here.
vcmin c 0 0.4
vid d 0 dc 0 ac 1
epos sp c d 0 0.5
eneg sn c d 0 -0.5
rinp sp ip 1meg noisy=0
rinn sn in 1meg noisy=0

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
noise v(outp,outn) vid lin 1 1k 1k 1
let vn_1k_uv = inoise_spectrum * 1e6
echo "vn_1k_uv = $&vn_1k_uv"
write noise.raw
.endc
.end
