* Class-A Miller output stage
.subckt pb_output in out vbp vrc vdd vssf vss
* driver and source
XMD out in vssf vss sg13_lv_nmos w=3u l=10u ng=1 ; 200 nA, in near 0.17 V fast_hot and 0.27 V slow_cold
XMS out vbp vdd vdd sg13_lv_pmos w=40u l=10u ng=10 ; 200 nA, ten fingers of the vbp diode
* Miller compensation
XMRC in vrc cm vss sg13_lv_nmos w=27u l=2u ng=3 ; triode Rc, about twice the driver 1/gm
XCC cm out cap_cmim w=47u l=47u ; Cc 3.3 pF, top plate on the quiet side
* wire estimates
XPO out vss cparasitic C=50f ; out, about 500 um of Metal2 to the pad side
XPM cm vss cparasitic C=10f ; Rc to Cc link, local
.ends
