* Bias generator
.subckt pb_bias ibias_int vbn vbp vbpc vrc vdd vssf vss
* reference diode
XMR1 ibias_int ibias_int r1 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units, 40 nA reference, 2.5 um fingers like one unit
XMR2 r1 ibias_int r2 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units
XMR3 r2 ibias_int r3 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units
XMR4 r3 ibias_int vssf vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units, foot at vssf
XMF vbn vdd ibias_int vss sg13_lv_nmos w=1u l=10u ng=1 ; triode pass, keeps vbn fan-out kickback off the diode
* vbp diode
XMP vbp vbp vdd vdd sg13_lv_pmos w=2u l=2.5u ng=2 ; 40 nA, two fingers of the ten in each output source
XMPN1 vbp vbn pn1 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units, 40 nA
XMPN2 pn1 vbn pn2 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units
XMPN3 pn2 vbn pn3 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units
XMPN4 pn3 vbn vssf vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 units, foot at vssf
* vbpc wide-swing bias
XMBT1 bt vbpc bt1 vdd sg13_lv_pmos w=0.25u l=10u ng=1 ; strong inversion, sets the 0.15 V main device Vsd
XMBT2 bt1 vbpc vdd vdd sg13_lv_pmos w=0.25u l=10u ng=1 ; second half of the 20 um long top device
XMBC1 vbpc vbpc bc1 vdd sg13_lv_pmos w=4u l=2u ng=1 ; cascode copy, four in series give the input cascode density
XMBC2 bc1 vbpc bc2 vdd sg13_lv_pmos w=4u l=2u ng=1 ; cascode copy
XMBC3 bc2 vbpc bc3 vdd sg13_lv_pmos w=4u l=2u ng=1 ; cascode copy
XMBC4 bc3 vbpc bt vdd sg13_lv_pmos w=4u l=2u ng=1 ; cascode copy, source at the main device drain level
XMBN1 vbpc vbn bn1 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; 1 unit, 20 nA
XMBN2 bn1 vbn bn2 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; 1 unit
XMBN3 bn2 vbn bn3 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; 1 unit
XMBN4 bn3 vbn vssf vss sg13_lv_nmos w=2.5u l=10u ng=1 ; 1 unit, foot at vssf
* vrc replica stack
XMRS vrc vbp vdd vdd sg13_lv_pmos w=1u l=2.5u ng=1 ; 20 nA, one finger of the vbp diode
XMRC1 vrc vrc rc1 vss sg13_lv_nmos w=3u l=2u ng=1 ; Rc replica, three in series keep it saturated at fast_hot
XMRC2 rc1 vrc rc2 vss sg13_lv_nmos w=3u l=2u ng=1 ; Rc replica
XMRC3 rc2 vrc xr vss sg13_lv_nmos w=3u l=2u ng=1 ; Rc replica, source at the driver Vgs
XMD1 xr xr d1 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica, 20 nA at the driver density
XMD2 d1 xr d2 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD3 d2 xr d3 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD4 d3 xr d4 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD5 d4 xr d5 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD6 d5 xr d6 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD7 d6 xr d7 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD8 d7 xr d8 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD9 d8 xr d9 vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica
XMD10 d9 xr vssf vss sg13_lv_nmos w=3u l=10u ng=1 ; driver replica, foot at vssf
* wire estimates
XPN vbn vss cparasitic C=30f ; vbn, about 300 um of Metal2 to every mirror
XPP vbp vss cparasitic C=20f ; vbp, about 200 um of Metal2 to both output stages
XPC vbpc vss cparasitic C=20f ; vbpc, about 200 um of Metal2 to the input and CMFB cascodes
XPR vrc vss cparasitic C=20f ; vrc, about 200 um of Metal2 to both output stages
.ends
