* Drawn channel, leakage with en and en_bias low
.include spice/pb_nwell.sp
.include build/pb_input_wells.sp
.include build/pb_cmfb_wells.sp
.include benches/fixture.sp

* supplies: the channel on its own ammeter, the bias block and the host on a rail of their own
vsupply vddr 0 {vdd}
vmvdd vddr vdd 0
vbiassupply vddb 0 {vdd}
vhost vhost 0 {vdd}
xhost vhost vddb ibias pb_host

* vcm from a 0.40 V reference, ammeter in series
vcmsrc vcmr 0 0.4
vmvcm vcmr vcm 0

* en and en_bias held low by the host's inverters on vdd
venin enin 0 {vdd}
xen enin en vddb pb_en_driver
xenbias enin en_bias vddb pb_en_driver

* the shared bias in full power-down, holding vbn, vbp, vbpc, vrc and valid as in the buffer
xbiasctl en_bias ibias ibias_int vbn vbp vrc valid vssb vddb 0 pb_biasctl
xreference ibias_int vssb 0 pb_reference
xbias ibias_int vbn vbp vbpc vrc vddb vssb 0 pb_bias

* the channel as a buffer: inputs at the 0.40 V common mode through 1 MOhm, 10 pF loads
vinput c 0 0.4
xio c c ip in outp outn pb_channel_io
xdut ip outp outn in outp outn outp outn vcm en en_bias valid vbn vbp vbpc vrc vdd 0 pb_channel

* junctions of the drawn wells, on the channel's ports and its vsrc
xinputwells 0 ip outp outn in xdut.vsrc pb_input_wells
xcmfbwells 0 outp outn vcm xdut.vsrc pb_cmfb_wells

.control
set num_threads=1
save vmvdd#branch vmvcm#branch
tran 1u 300u

* Average each pin over the last 50 us; a pin that returns current counts zero, as in the
* buffer's power-down row
meas tran ivdd avg i(vmvdd) from=250u to=300u
meas tran ivcm avg i(vmvcm) from=250u to=300u
let inflow = 0
if ivdd gt 0
  let inflow = inflow + ivdd
end
if ivcm gt 0
  let inflow = inflow + ivcm
end
let ioff_na = inflow * 1e9
let ivdd_na = ivdd * 1e9
let ivcm_na = ivcm * 1e9
echo "ivdd_na = $&ivdd_na"
echo "ivcm_na = $&ivcm_na"
echo "ioff_na = $&ioff_na"
.endc
.end
