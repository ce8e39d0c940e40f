* Bulk-driven CMFB cell
.subckt pb_cmfb sensep sensen vcm vcmfb gcc vbn vbpc vsrc vssf vss
* sense pair
XMP dp gcc vsrc sensep sg13_lv_pmos w=10u l=10u ng=1 ; 100 um2 for offset, 20 nA in deep weak inversion
XMCP vcmfb vbpc dp vsrc sg13_lv_pmos w=1u l=2u ng=1 ; cascode, same density as input cascodes
XMN dn gcc vsrc sensen sg13_lv_pmos w=10u l=10u ng=1 ; 100 um2 for offset, 20 nA in deep weak inversion
XMCN vcmfb vbpc dn vsrc sg13_lv_pmos w=1u l=2u ng=1 ; cascode, same density as input cascodes
* replicas at vcm
XMRP gcc gcc vsrc vcm sg13_lv_pmos w=10u l=10u ng=1 ; replica of XMP, bulk at vcm
XMRN gcc gcc vsrc vcm sg13_lv_pmos w=10u l=10u ng=1 ; replica of XMN, bulk at vcm
* replica sink
XMS1 gcc vbn s1 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 unit fingers, 40 nA, top of stack
XMS2 s1 vbn s2 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 unit fingers, 40 nA
XMS3 s2 vbn s3 vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 unit fingers, 40 nA
XMS4 s3 vbn vssf vss sg13_lv_nmos w=5u l=10u ng=2 ; 2 unit fingers, 40 nA, foot at vssf
* vcmfb diode
XMD1 vcmfb vcmfb d1 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; two-high stack of 1 finger, 40 nA, same stack as the steered loads so they take twice its current
XMD2 d1 vcmfb vssf vss sg13_lv_nmos w=2.5u l=10u ng=1 ; two-high stack of 1 finger, 40 nA, foot at vssf
* wire estimates
XPF vcmfb vss cparasitic C=20f ; vcmfb, about 200 um of Metal2 to both load pairs
XPG gcc vss cparasitic C=5f ; gcc, local
XPSP sensep vss cparasitic C=10f ; sensep, two wells plus 100 um of Metal2
XPSN sensen vss cparasitic C=10f ; sensen, two wells plus 100 um of Metal2
XPV vcm vss cparasitic C=10f ; vcm, two wells plus 100 um of Metal2
.ends
