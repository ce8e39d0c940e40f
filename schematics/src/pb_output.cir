* Class-A Miller output stage
.subckt pb_output in out vbp vrc vdd vssf vss
* driver and source
XMD out in vssf vss sg13_lv_nmos w=3u l=10u ng=1 ; 200 nA, in 0.165 V fast_hot to 0.27 V slow_cold, 0.44 pF on in
XMS out vbp vdd vdd sg13_lv_pmos w=10u l=2.5u ng=10 ; 200 nA, ten fingers of the vbp diode; short L keeps vbp quick to settle at wake
* Miller compensation
XMRC1 in vrc rc1 vss sg13_lv_nmos w=6u l=2u ng=2 ; triode Rc, twice the replica width over its length
XMRC2 rc1 vrc rc2 vss sg13_lv_nmos w=6u l=2u ng=2 ; triode Rc
XMRC3 rc2 vrc cm vss sg13_lv_nmos w=6u l=2u ng=2 ; triode Rc, 2.4 to 3.8 over driver gm, LHP zero above p2
XCC cm out cap_cmim w=47u l=47u ; Cc 3.3 pF, top plate on the quiet side
* wire estimates
XPO out vss cparasitic C=50f ; out, about 500 um of Metal2 to the ADC input
XPM cm vss cparasitic C=10f ; Rc to Cc link, about 50 um of Metal2 plus the Cc top plate edge
.ends
