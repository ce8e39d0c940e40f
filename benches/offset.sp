* Input offset and output common mode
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
* Neither a DC operating point with en high nor one with en low is found for every mismatch
* sample at slow_cold, so the run starts from 0 V (uic) and the offset is read at the end of
* a wake transient, long after the output has settled.
venin enin 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
xen enin en vddr pb_en_driver

* both inputs at 0.40 V through 1 MOhm
vic c 0 0.4
rinp c ip 1meg
rinn c in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn vcm
tran 5u 350u 0 5u uic
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran voc_final find voc at=350u
meas tran vos_early find vod at=250u
meas tran vos_final find vod at=350u
let vos_mv = vos_final * 1e3
let drift_uv = (vos_final - vos_early) * 1e6
echo "vos_mv = $&vos_mv"
echo "drift_uv = $&drift_uv"
let ocm_dev_mv = abs(voc_final) * 1e3
echo "ocm_dev_mv = $&ocm_dev_mv"
.endc
.end
