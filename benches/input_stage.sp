* Input stage input current at 0.35 V

* bench bias: vbn from a copy of the reference diode at 40 nA, vbpc from a copy of the
* wide-swing cascode branch, both on bench currents
.subckt pb_bench_bias vbn vbpc vdd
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

* cell sources straight at the supply, foot switch closed
vsupply vdd 0 {vdd}
xbias vbn vbpc vdd pb_bench_bias

* signal inputs at 0.35 V through 1 MOhm, feedback inputs held at 0.35 V as the outputs hold them
vsig s 0 0.35
rinp s ip 1meg
rinn s in 1meg
vminp ip in1p 0
vminn in in2n 0
vfb fb 0 0.35

* x and y held where the output-stage gates sit, vcmfb at the fixed loads' bias
vx x 0 0.22
vy y 0 0.22

* the CMFB replicas' sink held at the same level; vcmfb on vbn sets the vcmfb diode's bias too
vgcc gcc 0 0.22

xdut in1p fb fb in2n x y gca gcb gcc vbn vbn vbpc vdd 0 0 da1 pb_input

.control
set num_threads=1
op
let iinp_na = abs(i(vminp)) * 1e9
let iinn_na = abs(i(vminn)) * 1e9
let iin_na = iinp_na
if iinn_na > iinp_na
  let iin_na = iinn_na
end
echo "iinp_na = $&iinp_na"
echo "iinn_na = $&iinn_na"
echo "iin_na = $&iin_na"
.endc
.end
