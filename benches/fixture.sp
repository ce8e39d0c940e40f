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

* host reference of the four-channel array, one 40 nA mirror a channel
.subckt pb_host4 vhost vdd ibias
xchannel0 vhost vdd ibias pb_host
xchannel1 vhost vdd ibias pb_host
xchannel2 vhost vdd ibias pb_host
xchannel3 vhost vdd ibias pb_host
.ends

* one channel's 1 MOhm sources and 10 pF sampling capacitors
.subckt pb_channel_io sp sn ip in outp outn
rinp sp ip 1meg
rinn sn in 1meg
xloadp outp pb_load
xloadn outn pb_load
.ends
