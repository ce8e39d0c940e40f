* Operating point and headroom
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.include benches/fixture.sp

.param vic=0.4
.param vdiff=0

* supplies and host reference
vsupply vddr 0 {vdd}
vhost vhost 0 {vdd}
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* start from 0 V with en low, then wake
* A DC operating point is not found at slow_cold with the inputs at 0.45 V, so the point is
* read at the end of a wake transient, long after the buffer has settled.
venin enin 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
xen enin en vddr pb_en_driver

* inputs through 1 MOhm
vinp sp 0 {vic+vdiff/2}
vinn sn 0 {vic-vdiff/2}
rinp sp ip 1meg
rinn sn in 1meg

xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer

* temperature as a node voltage, for the thermal voltage
btemp celsius 0 v=temper

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load

.control
set num_threads=1
tran 1u 400u 0 0.5u uic
let last = length(time) - 1

* Each margin is Vds over 4 UT, the saturation voltage of a device in weak inversion,
* so a value below 1 marks a device out of saturation.
let ut = 8.617e-5 * (v(celsius)[last] + 273.15)
let vsrc = v(xdut.xfdda.xchannel.vsrc)[last]
let vssf = v(xdut.xfdda.xchannel.vssf)[last]
let vssb = v(xdut.xfdda.vssb)[last]
let vso = v(xdut.xfdda.xchannel.vso)[last]
let x = v(xdut.xfdda.xchannel.x)[last]
let y = v(xdut.xfdda.xchannel.y)[last]
let gca = v(xdut.xfdda.xchannel.gca)[last]
let gcb = v(xdut.xfdda.xchannel.gcb)[last]
let gcc = v(xdut.xfdda.xchannel.gcc)[last]
let vcmfb = v(xdut.xfdda.xchannel.vcmfb)[last]
let vbpc = v(xdut.xfdda.vbpc)[last]
let main_vsd = vsrc - v(xdut.xfdda.xchannel.da1)[last]
let replica_vsd = vsrc - gca
let cascode_vsd = v(xdut.xfdda.xchannel.da1)[last] - x
let sink_vds = gca - vssf
let load_vds = x - vssf
let driver_vds = v(outp)[last] - vssf
let source_vsd = v(xdut.xfdda.xchannel.vso)[last] - v(outp)[last]
let main_margin = main_vsd / (4 * ut)
let replica_margin = replica_vsd / (4 * ut)
let cascode_margin = cascode_vsd / (4 * ut)
let sink_margin = sink_vds / (4 * ut)
let load_margin = load_vds / (4 * ut)
let driver_margin = driver_vds / (4 * ut)
let source_margin = source_vsd / (4 * ut)
let vod_mv = (v(outp)[last] - v(outn)[last]) * 1e3
let ocm = (v(outp)[last] + v(outn)[last]) / 2
print x y gca gcb gcc vcmfb vbpc vsrc vssf ocm vod_mv > op_values.txt
print main_margin replica_margin cascode_margin sink_margin load_margin driver_margin source_margin > op_margins.txt
echo "x_v = $&x"
echo "y_v = $&y"
echo "gca_v = $&gca"
echo "gcb_v = $&gcb"
echo "gcc_v = $&gcc"
echo "vcmfb_v = $&vcmfb"
echo "ocm_v = $&ocm"
echo "vssf_v = $&vssf"
echo "vssb_v = $&vssb"
echo "vso_v = $&vso"
echo "main_margin = $&main_margin"
echo "replica_margin = $&replica_margin"
echo "cascode_margin = $&cascode_margin"
echo "sink_margin = $&sink_margin"
echo "load_margin = $&load_margin"
echo "driver_margin = $&driver_margin"
echo "source_margin = $&source_margin"
.endc
.end
