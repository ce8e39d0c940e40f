* Common-mode rejection over the input range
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

* both inputs from one common-mode source through 1 MOhm each
vic c 0 0.4
rinp c ip 1meg
rinn c in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn
dc vic 0.35 0.45 0.005
let vod = v(outp) - v(outn)
meas dc vod_max max vod
meas dc vod_min min vod
let vod_pp = vod_max - vod_min
let delta_pct = 100 * vod_pp / 0.1
let cmrr_db = 20 * log10(0.1 / vod_pp)
echo "delta_pct = $&delta_pct"
echo "cmrr_db = $&cmrr_db"
.endc
.end
