* Bulk-driven input cells
.subckt pb_input in1p in1n in2p in2n x y gca gcb vcmfb vbn vbpc vsrc vssf vss
* cell A main pair
XMA1 da1 gca vsrc in1p sg13_lv_pmos w=20u l=10u ng=2 ; 200 um2 bulk-driven, 80 nA, matches replica
XMCA1 x vbpc da1 vsrc sg13_lv_pmos w=4u l=2u ng=1 ; cascode, holds main drain near vsrc-0.15 V
XMA2 da2 gca vsrc in1n sg13_lv_pmos w=20u l=10u ng=2 ; 200 um2 bulk-driven, 80 nA, matches replica
XMCA2 y vbpc da2 vsrc sg13_lv_pmos w=4u l=2u ng=1 ; cascode, holds main drain near vsrc-0.15 V
* cell A replicas
XMRA1 gca gca vsrc in1p sg13_lv_pmos w=20u l=10u ng=2 ; replica of XMA1, sets gca from in1p
XMRA2 gca gca vsrc in1n sg13_lv_pmos w=20u l=10u ng=2 ; replica of XMA2, sets gca from in1n
* cell A sink
XMSA1 gca vbn sa1 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA, top of stack
XMSA2 sa1 vbn sa2 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA
XMSA3 sa2 vbn sa3 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA
XMSA4 sa3 vbn vssf vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA, foot at vssf
* cell B main pair
XMB1 db1 gcb vsrc in2p sg13_lv_pmos w=20u l=10u ng=2 ; 200 um2 bulk-driven, 80 nA, matches replica
XMCB1 x vbpc db1 vsrc sg13_lv_pmos w=4u l=2u ng=1 ; cascode, holds main drain near vsrc-0.15 V
XMB2 db2 gcb vsrc in2n sg13_lv_pmos w=20u l=10u ng=2 ; 200 um2 bulk-driven, 80 nA, matches replica
XMCB2 y vbpc db2 vsrc sg13_lv_pmos w=4u l=2u ng=1 ; cascode, holds main drain near vsrc-0.15 V
* cell B replicas
XMRB1 gcb gcb vsrc in2p sg13_lv_pmos w=20u l=10u ng=2 ; replica of XMB1, sets gcb from in2p
XMRB2 gcb gcb vsrc in2n sg13_lv_pmos w=20u l=10u ng=2 ; replica of XMB2, sets gcb from in2n
* cell B sink
XMSB1 gcb vbn sb1 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA, top of stack
XMSB2 sb1 vbn sb2 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA
XMSB3 sb2 vbn sb3 vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA
XMSB4 sb3 vbn vssf vss sg13_lv_nmos w=20u l=10u ng=8 ; 8 unit fingers, 160 nA, foot at vssf
* four of eight units are steered: the CMFB gain is what divides the sink-to-load Vds error at the output common mode
* x load, fixed part
XMLX1 x vbn lx1 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA, top of stack
XMLX2 lx1 vbn lx2 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA
XMLX3 lx2 vbn lx3 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA
XMLX4 lx3 vbn vssf vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA, foot at vssf
* x load, steered part
XMFX1 x vcmfb fx1 vss sg13_lv_nmos w=5u l=10u ng=2 ; two-high stack of 2 fingers, 80 nA at balance from 40 nA in the CMFB diode, CMFB control; half the stack keeps the vcmfb pole above the CM crossover
XMFX2 fx1 vcmfb vssf vss sg13_lv_nmos w=5u l=10u ng=2 ; two-high stack of 2 fingers, 80 nA at balance, foot at vssf
* y load, fixed part
XMLY1 y vbn ly1 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA, top of stack
XMLY2 ly1 vbn ly2 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA
XMLY3 ly2 vbn ly3 vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA
XMLY4 ly3 vbn vssf vss sg13_lv_nmos w=10u l=10u ng=4 ; 4 unit fingers, 80 nA, foot at vssf
* y load, steered part
XMFY1 y vcmfb fy1 vss sg13_lv_nmos w=5u l=10u ng=2 ; two-high stack of 2 fingers, 80 nA at balance from 40 nA in the CMFB diode, CMFB control; half the stack keeps the vcmfb pole above the CM crossover
XMFY2 fy1 vcmfb vssf vss sg13_lv_nmos w=5u l=10u ng=2 ; two-high stack of 2 fingers, 80 nA at balance, foot at vssf
.ends
