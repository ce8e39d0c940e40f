* Body transconductance of one bulk-driven device

* The reference copy sets Vsg for 80 nA with its bulk at 0.40 V. The test copy shares
* that gate, so stepping its bulk shows gmb at a fixed Vsg.
vsource s 0 0.6
iref g 0 80n
vbref bref 0 0.4
xref g g s bref sg13_lv_pmos w=20u l=10u ng=2
vbulk b 0 0.4
vdrain d 0 0.1
xtest d g s b sg13_lv_pmos w=20u l=10u ng=2

.control
set num_threads=1
dc vbulk 0.38 0.42 0.002
let id = i(vdrain)
let gmb = deriv(id)
meas dc id_mid find id at=0.4
meas dc gmb_mid find gmb at=0.4
let gmb_per_id = abs(gmb_mid / id_mid)
let id_na = abs(id_mid) * 1e9
let gmb_us = abs(gmb_mid) * 1e6
echo "id_na = $&id_na"
echo "gmb_us = $&gmb_us"
echo "gmb_per_id = $&gmb_per_id"
.endc
.end
