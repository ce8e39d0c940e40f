* Common-mode rejection over the input range
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

* supplies and host reference, ramped in 10 us from 0 V
vsupply vddr 0 pwl(0 0 10u {vdd})
vhost vhost 0 pwl(0 0 10u {vdd})
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* ramp with en low, then wake
* A DC sweep finds no operating point for some mismatch samples of a broken input cell,
* so the common mode is swept slowly in a transient that starts with a wake.
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
xen enin en vddr pb_en_driver

* both inputs from one common-mode source through 1 MOhm each
* 0.35 V through the wake, then a 1 ms ramp to 0.45 V, slow against the 20 kHz loop
vic c 0 pwl(0 0.35 250u 0.35 1.25m 0.45 1.35m 0.45)
rinp c ip 1meg
rinn c in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn
tran 5u 1.35m 0 5u uic
let vod = v(outp) - v(outn)
meas tran vod_max max vod from=250u to=1.35m
meas tran vod_min min vod from=250u to=1.35m
let vod_pp = vod_max - vod_min
let delta_pct = 100 * vod_pp / 0.1
let cmrr_db = 20 * log10(0.1 / vod_pp)
echo "delta_pct = $&delta_pct"
echo "cmrr_db = $&cmrr_db"
.endc
.end
