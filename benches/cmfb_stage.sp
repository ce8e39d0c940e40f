* CMFB cell pin current at 0.35 V

* bench bias: vbn from a copy of the reference diode at 40 nA, vbpc from a copy of the
* wide-swing cascode branch, both on bench currents
.subckt cmfb_bench_bias vbn vbpc vdd
ibn vdd vbn 40n
xr1 vbn vbn r1 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_bias: 2 units a level, 40 nA reference
xr2 r1 vbn r2 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_bias
xr3 r2 vbn r3 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_bias
xr4 r3 vbn 0 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_bias, foot at ground as the closed foot switch leaves it
ibc vbpc 0 20n
xt1 bt vbpc t1 vdd sg13_lv_pmos w=0.25u l=10u ng=1 ; as pb_bias: strong inversion, sets the main devices' Vsd
xt2 t1 vbpc vdd vdd sg13_lv_pmos w=0.25u l=10u ng=1 ; as pb_bias, second half of the 20 um top device
xc1 vbpc vbpc c1 vdd sg13_lv_pmos w=4u l=2u ng=1 ; as pb_bias: cascode copy, four in series give the input cascode density
xc2 c1 vbpc c2 vdd sg13_lv_pmos w=4u l=2u ng=1 ; as pb_bias
xc3 c2 vbpc c3 vdd sg13_lv_pmos w=4u l=2u ng=1 ; as pb_bias
xc4 c3 vbpc bt vdd sg13_lv_pmos w=4u l=2u ng=1 ; as pb_bias, source at the main device drain level
.ends

* replicas' sink on gcc, the gate area of pb_input's CMFB sink
.subckt cmfb_bench_sink gcc vbn
xs1 gcc vbn s1 0 sg13_lv_nmos w=5u l=10u ng=2 ; 2 unit fingers a level, 40 nA from the 2-finger reference
xs2 s1 vbn s2 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_input's second level
xs3 s2 vbn s3 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_input's third level
xs4 s3 vbn 0 0 sg13_lv_nmos w=5u l=10u ng=2 ; as pb_input's fourth level, foot at ground
.ends

* vcmfb diode, the gate area of pb_input's
.subckt cmfb_bench_diode vcmfb
xd1 vcmfb vcmfb d1 0 sg13_lv_nmos w=2.5u l=10u ng=1 ; one unit finger a level, two levels as the steered loads
xd2 d1 vcmfb 0 0 sg13_lv_nmos w=2.5u l=10u ng=1 ; second level, foot at ground
.ends

* cell sources straight at the supply, foot switch closed
vsupply vdd 0 {vdd}
xbias vbn vbpc vdd cmfb_bench_bias
xsink gcc vbn cmfb_bench_sink
xdiode vcmfb cmfb_bench_diode

* sense inputs and vcm at 0.35 V, each through 1 MOhm
vsig s 0 0.35
rsensep s sp 1meg
rsensen s sn 1meg
rvcm s cm 1meg
vmsensep sp sensep 0
vmsensen sn sensen 0
vmvcm cm vcm 0

xdut sensep sensen vcm vcmfb gcc vbpc vdd pb_cmfb

.control
set num_threads=1
op
let isensep_na = abs(i(vmsensep)) * 1e9
let isensen_na = abs(i(vmsensen)) * 1e9
let ivcm_na = abs(i(vmvcm)) * 1e9
let ipin_na = isensep_na
if isensen_na > ipin_na
  let ipin_na = isensen_na
end
if ivcm_na > ipin_na
  let ipin_na = ivcm_na
end
echo "isensep_na = $&isensep_na"
echo "isensen_na = $&isensen_na"
echo "ivcm_na = $&ivcm_na"
echo "ipin_na = $&ipin_na"
.endc
.end
