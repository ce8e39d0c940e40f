* Supply rejection at 50 Hz and 1 kHz
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

* supply with a 1 V AC ripple, the host reference's own supply rippling with it as on a
* shared rail, so that only the buffer's rejection is measured and not the host mirror's
vsupply vddr 0 dc {vdd} ac 1
vhost vhost 0 dc {vdd} ac 1
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* enable held high
venin enin 0 0
xen enin en vddr pb_en_driver

* both inputs at 0.40 V through 1 MOhm, quiet
vinp sp 0 0.4
vinn sn 0 0.4
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
save outp outn
ac dec 100 10 10k
let vod = mag(v(outp) - v(outn))
let voc = mag(v(outp) + v(outn)) / 2
meas ac vod_50 find vod at=50
meas ac vod_1k find vod at=1k
meas ac voc_50 find voc at=50
meas ac voc_1k find voc at=1k
let psrr_dm_50_db = -20 * log10(vod_50)
let psrr_dm_1k_db = -20 * log10(vod_1k)
let psrr_cm_50_db = -20 * log10(voc_50)
let psrr_cm_1k_db = -20 * log10(voc_1k)
echo "psrr_dm_50_db = $&psrr_dm_50_db"
echo "psrr_dm_1k_db = $&psrr_dm_1k_db"
echo "psrr_cm_50_db = $&psrr_cm_50_db"
echo "psrr_cm_1k_db = $&psrr_cm_1k_db"
.endc
.end
