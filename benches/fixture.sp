* Bench fixture

* host reference: long-L PMOS mirror, diode branch on its own supply
.subckt pb_host vhost vdd ibias
ihost gate 0 40n
xdiode gate gate vhost vhost sg13_lv_pmos w=2u l=10u ng=1
xout ibias gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1
.ends

* enable: host inverter on vdd
.subckt pb_en_driver in en vdd
xp en in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn en in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* ADC sampling capacitor, 10 pF on the same die
.subckt pb_load out
xc out 0 cap_cmim w=81.65u l=81.65u
.ends
