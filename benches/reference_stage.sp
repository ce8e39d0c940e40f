* Reference unit voltage at 40 nA
.include benches/fixture.sp

* host mirror on its own supply, as every bench feeds ibias
vsupply vdd 0 {vdd}
vhost vhost 0 {vdd}
xhost vhost vdd ibias pb_host

* one unit on its channel's 40 nA, foot at ground as the closed foot switch leaves it
xdut ibias 0 0 pb_reference

.control
set num_threads=1
op
let vref_v = v(ibias)
echo "vref_v = $&vref_v"
.endc
.end
