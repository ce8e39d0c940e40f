* Bias control power-down current
.include benches/fixture.sp

* loads of the array's shared bias on the switched nodes: four reference units, pb_bias and four channels
.subckt biasctl_bench_loads ibias_int vbn vbp vrc vssb vdd
xr1 ibias_int ibias_int r1 0 sg13_lv_nmos w=20u l=10u ng=8 ; four pb_reference units in parallel, level 1
xr2 r1 ibias_int r2 0 sg13_lv_nmos w=20u l=10u ng=8 ; level 2
xr3 r2 ibias_int r3 0 sg13_lv_nmos w=20u l=10u ng=8 ; level 3
xr4 r3 ibias_int vssb 0 sg13_lv_nmos w=20u l=10u ng=8 ; level 4, foot on vssb
xmf vbn vdd ibias_int 0 sg13_lv_nmos w=1u l=10u ng=1 ; pb_bias's pass device into the vbn mirror
xmp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2.5u ng=2 ; pb_bias's vbp diode
xpn1 vbp vbn pn1 0 sg13_lv_nmos w=5u l=10u ng=2 ; pb_bias's vbp mirror, level 1
xpn2 pn1 vbn pn2 0 sg13_lv_nmos w=5u l=10u ng=2 ; level 2
xpn3 pn2 vbn pn3 0 sg13_lv_nmos w=5u l=10u ng=2 ; level 3
xpn4 pn3 vbn vssb 0 sg13_lv_nmos w=5u l=10u ng=2 ; level 4, foot on vssb
xmrs vrc vbp vdd vdd sg13_lv_pmos w=1u l=2.5u ng=1 ; pb_bias's vrc source
xgvbn 0 vbn 0 0 sg13_lv_nmos w=1050u l=10u ng=105 ; four channels' NMOS gates and pb_bias's vbpc mirror on vbn
xgvbp vdd vbp vdd vdd sg13_lv_pmos w=88u l=2.5u ng=16 ; four channels' output and seed sources on vbp
xgvrc 0 vrc 0 0 sg13_lv_nmos w=153u l=2u ng=17 ; four channels' Rc devices and pb_bias's Rc replica on vrc
xwirevssb vssb 0 cparasitic C=60f ; vssb along the array
.ends

* supply through its meter; the loads sit on the supply ahead of the meter, so only the cell's current is read
vsupply vddr 0 {vdd}
vmvdd vddr vdd 0

* ibias source: the host's four 40 nA long-L mirrors on their own supply vhost, high impedance
vhost vhost 0 {vdd}
xhost vhost vddr hostout pb_host4
vmib hostout ibias 0

* stimulus: en_bias held low by the host's inverter on vdd
venin enin 0 {vdd}
xen enin en_bias vddr pb_en_driver

xdut en_bias ibias ibias_int vbn vbp vrc valid vssb vdd 0 pb_biasctl
xloads ibias_int vbn vbp vrc vssb vddr biasctl_bench_loads

.control
set num_threads=1
save vmvdd#branch vmib#branch v(vssb)
tran 1u 300u

* average the idle current over the last 100 us
meas tran ivdd avg vmvdd#branch from=200u to=300u
meas tran iibias avg vmib#branch from=200u to=300u
meas tran vssb_v find v(vssb) at=300u
let ioff_na = (ivdd + iibias) * 1e9
let ivdd_na = ivdd * 1e9
let iibias_na = iibias * 1e9
echo "ivdd_na = $&ivdd_na"
echo "iibias_na = $&iibias_na"
echo "ioff_na = $&ioff_na"
.endc
.end
