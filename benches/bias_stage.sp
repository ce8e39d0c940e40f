* Bias generator settling from the switched reference current
.include benches/fixture.sp

.param ton=10u
.csparam ton={ton}
.csparam tstop=1.5m

* one reference unit as pb_reference draws it: four levels of two 2.5/10 um fingers
.subckt bench_reference_unit ibias_int vssf
xr1 ibias_int ibias_int r1 0 sg13_lv_nmos w=5u l=10u ng=2 ; pb_reference level 1
xr2 r1 ibias_int r2 0 sg13_lv_nmos w=5u l=10u ng=2 ; pb_reference level 2
xr3 r2 ibias_int r3 0 sg13_lv_nmos w=5u l=10u ng=2 ; pb_reference level 3
xr4 r3 ibias_int vssf 0 sg13_lv_nmos w=5u l=10u ng=2 ; pb_reference level 4
.ends

* gates that one channel hangs on the bias rails, each kind lumped into one device of the same area
.subckt bench_channel_gates vbn vbp vbpc vrc vdd
xvbn 0 vbn 0 0 sg13_lv_nmos w=260u l=10u ng=26 ; pb_input's 8 sinks of 20/10 and 8 loads of 10/10, pb_cmfb's 4 sinks of 5/10
xvbpc vdd vbpc vdd vdd sg13_lv_pmos w=18u l=2u ng=2 ; pb_input's 4 cascodes of 4/2, pb_cmfb's 2 of 1/2
xvbp vdd vbp vdd vdd sg13_lv_pmos w=22u l=2.5u ng=4 ; pb_output's 2 sources of 10/2.5, pb_power's seed source of 2/2.5
xvrc 0 vrc 0 0 sg13_lv_nmos w=36u l=2u ng=4 ; pb_output's 2 x 3 Rc devices of 6/2
.ends

* supply and the host's four 40 nA mirrors on their own supply
vsupply vdd 0 {vdd}
vhost vhost 0 {vdd}
xhost vhost vdd hostout pb_host4

* bias switch as pb_biasctl's, its gate falling in 100 ns at ton
vswitch gate 0 pwl(0 {vdd} {ton} {vdd} {ton+100n} 0)
xswitch ibias_int gate hostout vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; pb_biasctl's bias switch

* four reference units as the array has them, foot switch closed
xunit0 ibias_int 0 bench_reference_unit
xunit1 ibias_int 0 bench_reference_unit
xunit2 ibias_int 0 bench_reference_unit
xunit3 ibias_int 0 bench_reference_unit

xdut ibias_int vbn vbp vbpc vrc vdd 0 0 pb_bias

* the four channels' gates
xgates0 vbn vbp vbpc vrc vdd bench_channel_gates
xgates1 vbn vbp vbpc vrc vdd bench_channel_gates
xgates2 vbn vbp vbpc vrc vdd bench_channel_gates
xgates3 vbn vbp vbpc vrc vdd bench_channel_gates

.control
set num_threads=1
save vbn vbp vbpc vrc
tran 0.2u $&tstop

* last time each rail leaves a 1 mV band around its final level; a rail whose measure fails voids the run
let settle = 0
foreach rail vbn vbp vbpc vrc
  meas tran final find v($rail) at=$&tstop
  let deviation = abs(v($rail) - final)
  meas tran last when deviation=1m fall=last
  echo "$rail ends at $&final V, within 1 mV after $&last s"
  if last > settle
    let settle = last
  end
  unlet final last deviation
end
let settle_us = (settle - ton) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
