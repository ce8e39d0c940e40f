v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bulk-driven CMFB cell} 0 -160 0 0 0.6 0.6 {}
T {Typed out by tools/netlist_to_sch.py from the netlist of the same name in schematics/src; edit that netlist, not this file.} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=sensep}
C {iopin.sym} 160 -40 0 0 {name=p2 lab=sensen}
C {iopin.sym} 320 -40 0 0 {name=p3 lab=vcm}
C {iopin.sym} 480 -40 0 0 {name=p4 lab=vcmfb}
C {iopin.sym} 640 -40 0 0 {name=p5 lab=gcc}
C {iopin.sym} 800 -40 0 0 {name=p6 lab=vbn}
C {iopin.sym} 960 -40 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 1120 -40 0 0 {name=p8 lab=vsrc}
C {iopin.sym} 1280 -40 0 0 {name=p9 lab=vssf}
C {iopin.sym} 1440 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 150 0 1 {name=l43891518 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 120 0 0 {name=l71940283 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 20 90 0 1 {name=l91612817 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 20 120 0 1 {name=l19595228 sig_type=std_logic lab=sensep}
T {100 um2 for offset, 20 nA in deep weak inversion} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MCP
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1}
C {lab_pin.sym} 440 150 0 1 {name=l39142572 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 400 120 0 0 {name=l73511076 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 90 0 1 {name=l83273518 sig_type=std_logic lab=dp}
C {lab_pin.sym} 440 120 0 1 {name=l72065473 sig_type=std_logic lab=vsrc}
T {cascode, same density as input cascodes} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=MN
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {lab_pin.sym} 860 150 0 1 {name=l33981426 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 120 0 0 {name=l67259167 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 860 90 0 1 {name=l81702725 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 860 120 0 1 {name=l29505320 sig_type=std_logic lab=sensen}
T {100 um2 for offset, 20 nA in deep weak inversion} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 120 0 0 {name=MCN
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1}
C {lab_pin.sym} 1280 150 0 1 {name=l69318281 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1240 120 0 0 {name=l5864831 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 90 0 1 {name=l87954634 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 120 0 1 {name=l58110236 sig_type=std_logic lab=vsrc}
T {cascode, same density as input cascodes} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=MRP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1700 150 0 1 {name=l24071334 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 1660 120 0 0 {name=l97525532 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 1700 90 0 1 {name=l71792633 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1700 120 0 1 {name=l74272237 sig_type=std_logic lab=vcm}
T {replica of XMP, bulk at vcm} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MRN
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {lab_pin.sym} 2120 150 0 1 {name=l79228373 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 2080 120 0 0 {name=l95954739 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 2120 90 0 1 {name=l56812283 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 2120 120 0 1 {name=l68020328 sig_type=std_logic lab=vcm}
T {replica of XMN, bulk at vcm} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MS1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 20 350 0 1 {name=l22012173 sig_type=std_logic lab=gcc}
C {lab_pin.sym} -20 380 0 0 {name=l85565273 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 410 0 1 {name=l30266528 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 380 0 1 {name=l41474573 sig_type=std_logic lab=vss}
T {2 unit fingers, 40 nA, top of stack} -20 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=MS2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 440 350 0 1 {name=l69648528 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 380 0 0 {name=l87136066 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 410 0 1 {name=l52767562 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 380 0 1 {name=l58440483 sig_type=std_logic lab=vss}
T {2 unit fingers, 40 nA} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MS3
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 860 350 0 1 {name=l31922265 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 380 0 0 {name=l9442506 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 410 0 1 {name=l20356436 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 380 0 1 {name=l31564481 sig_type=std_logic lab=vss}
T {2 unit fingers, 40 nA} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 380 0 0 {name=MS4
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l60527181 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1240 380 0 0 {name=l92128287 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 410 0 1 {name=l42240217 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 1280 380 0 1 {name=l53448262 sig_type=std_logic lab=vss}
T {2 unit fingers, 40 nA, foot at vssf} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 380 0 0 {name=MD1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l76689182 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1660 380 0 0 {name=l99532414 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1700 410 0 1 {name=l10446344 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1700 380 0 1 {name=l21654389 sig_type=std_logic lab=vss}
T {two-high stack of 1 finger, 40 nA, same stack as the steered loads so they take twice its current} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 380 0 0 {name=MD2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 2120 350 0 1 {name=l70437273 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 380 0 0 {name=l2038379 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2120 410 0 1 {name=l2526700 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 2120 380 0 1 {name=l81645318 sig_type=std_logic lab=vss}
T {two-high stack of 1 finger, 40 nA, foot at vssf} 2080 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=PF
model=cparasitic
spiceprefix=X
C=20f
m=1}
C {lab_pin.sym} 0 610 0 0 {name=l21626354 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 0 670 0 0 {name=l85157864 sig_type=std_logic lab=vss}
T {vcmfb, about 200 um of Metal2 to both load pairs} -20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 640 0 0 {name=PG
model=cparasitic
spiceprefix=X
C=5f
m=1}
C {lab_pin.sym} 420 610 0 0 {name=l56489865 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 420 670 0 0 {name=l95788836 sig_type=std_logic lab=vss}
T {gcc, local} 400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=PSP
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 840 610 0 0 {name=l11716262 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 840 670 0 0 {name=l95067956 sig_type=std_logic lab=vss}
T {sensep, two wells plus 100 um of Metal2} 820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=PSN
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 1260 610 0 0 {name=l66399957 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 1260 670 0 0 {name=l85878744 sig_type=std_logic lab=vss}
T {sensen, two wells plus 100 um of Metal2} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=PV
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 1680 610 0 0 {name=l95004873 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1680 670 0 0 {name=l92130653 sig_type=std_logic lab=vss}
T {vcm, two wells plus 100 um of Metal2} 1660 690 0 0 0.2 0.2 {}
