* Output stage transconductance at its balanced point

* bench bias: vbp from a copy of the vbp diode, vrc from a copy of the output stage replica,
* both on bench currents
.subckt pb_bench_outbias vbp vrc vdd
ibp vbp 0 40n
xp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2.5u ng=2 ; as pb_bias: two of the source's ten fingers, 40 nA gives 200 nA
irc vdd vrc 20n
xrc1 vrc vrc rc1 0 sg13_lv_nmos w=3u l=2u ng=1 ; as pb_bias: half the Rc width at a tenth of the current
xrc2 rc1 vrc rc2 0 sg13_lv_nmos w=3u l=2u ng=1 ; as pb_bias
xrc3 rc2 vrc xr 0 sg13_lv_nmos w=3u l=2u ng=1 ; as pb_bias, source at the driver's Vgs
xd1 xr xr d1 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias: ten in series, 20 nA at the driver's density
xd2 d1 xr d2 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd3 d2 xr d3 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd4 d3 xr d4 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd5 d4 xr d5 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd6 d5 xr d6 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd7 d6 xr d7 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd8 d7 xr d8 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd9 d8 xr d9 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias
xd10 d9 xr 0 0 sg13_lv_nmos w=3u l=10u ng=1 ; as pb_bias, foot at ground as the closed foot switch leaves it
.ends

* stage on the supply, header and foot switch closed
vsupply vdd 0 {vdd}
xbias vbp vrc vdd pb_bench_outbias
xdut in out vbp vrc vdd vdd 0 0 pb_output

* 10 pF sampling capacitor, as in the buffer's benches
xload out 0 cap_cmim w=81.65u l=81.65u

* The servo holds out at 0.40 V through 1 GOhm into in; an open 1 TOhm path to vhold is
* closed afterwards to hold out while in is stepped.
eservo servo 0 out target 1000
vtarget target 0 0.4
vstep drive servo 0
rservo drive in 1g
vhold hold 0 0.4
rhold hold out 1t

.control
set num_threads=1

* find the balanced point
op
let vin_bal = v(in)
let vout_bal = v(out)
echo "vin_bal = $&vin_bal"
echo "vout_bal = $&vout_bal"
let v_up = vin_bal + 1m
let v_down = vin_bal - 1m
set vin_bal = $&vin_bal
set v_up = $&v_up
set v_down = $&v_down

* hold out there, with the servo's drive frozen at the balanced input, and step in by 1 mV either side
alter rhold resistance=1m
alter eservo gain=0
alter vstep dc=$v_up
op
set i_up = $&i(vhold)
set in_up = $&v(in)
alter vstep dc=$v_down
op
let gm_us = (i(vhold) - $i_up) / ($in_up - v(in)) * 1e6
echo "gm_us = $&gm_us"
.endc
.end
