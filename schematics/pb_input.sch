v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bulk-driven input cells} 0 -160 0 0 0.6 0.6 {}
T {Typed out by tools/netlist_to_sch.py from the netlist of the same name in schematics/src; edit that netlist, not this file.} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=in1p}
C {iopin.sym} 160 -40 0 0 {name=p2 lab=in1n}
C {iopin.sym} 320 -40 0 0 {name=p3 lab=in2p}
C {iopin.sym} 480 -40 0 0 {name=p4 lab=in2n}
C {iopin.sym} 640 -40 0 0 {name=p5 lab=x}
C {iopin.sym} 800 -40 0 0 {name=p6 lab=y}
C {iopin.sym} 960 -40 0 0 {name=p7 lab=gca}
C {iopin.sym} 1120 -40 0 0 {name=p8 lab=gcb}
C {iopin.sym} 1280 -40 0 0 {name=p9 lab=vcmfb}
C {iopin.sym} 1440 -40 0 0 {name=p10 lab=vbn}
C {iopin.sym} 1600 -40 0 0 {name=p11 lab=vbpc}
C {iopin.sym} 1760 -40 0 0 {name=p12 lab=vsrc}
C {iopin.sym} 1920 -40 0 0 {name=p13 lab=vssf}
C {iopin.sym} 2080 -40 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MA1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 20 150 0 1 {name=l43891518 sig_type=std_logic lab=da1}
C {lab_pin.sym} -20 120 0 0 {name=l71940283 sig_type=std_logic lab=gca}
C {lab_pin.sym} 20 90 0 1 {name=l91612817 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 20 120 0 1 {name=l19595228 sig_type=std_logic lab=in1p}
T {200 um2 bulk-driven, 80 nA, matches replica} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MCA1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {lab_pin.sym} 440 150 0 1 {name=l39142572 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 120 0 0 {name=l73511076 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 90 0 1 {name=l83273518 sig_type=std_logic lab=da1}
C {lab_pin.sym} 440 120 0 1 {name=l72065473 sig_type=std_logic lab=vsrc}
T {cascode, holds main drain near vsrc-0.15 V} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=MA2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 860 150 0 1 {name=l33981426 sig_type=std_logic lab=da2}
C {lab_pin.sym} 820 120 0 0 {name=l67259167 sig_type=std_logic lab=gca}
C {lab_pin.sym} 860 90 0 1 {name=l81702725 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 860 120 0 1 {name=l29505320 sig_type=std_logic lab=in1n}
T {200 um2 bulk-driven, 80 nA, matches replica} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 120 0 0 {name=MCA2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {lab_pin.sym} 1280 150 0 1 {name=l69318281 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 120 0 0 {name=l5864831 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 90 0 1 {name=l87954634 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1280 120 0 1 {name=l58110236 sig_type=std_logic lab=vsrc}
T {cascode, holds main drain near vsrc-0.15 V} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=MRA1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 1700 150 0 1 {name=l24071334 sig_type=std_logic lab=gca}
C {lab_pin.sym} 1660 120 0 0 {name=l97525532 sig_type=std_logic lab=gca}
C {lab_pin.sym} 1700 90 0 1 {name=l71792633 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1700 120 0 1 {name=l74272237 sig_type=std_logic lab=in1p}
T {replica of XMA1, sets gca from in1p} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MRA2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 2120 150 0 1 {name=l79228373 sig_type=std_logic lab=gca}
C {lab_pin.sym} 2080 120 0 0 {name=l95954739 sig_type=std_logic lab=gca}
C {lab_pin.sym} 2120 90 0 1 {name=l56812283 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 2120 120 0 1 {name=l68020328 sig_type=std_logic lab=in1n}
T {replica of XMA2, sets gca from in1n} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MSA1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 20 350 0 1 {name=l22012173 sig_type=std_logic lab=gca}
C {lab_pin.sym} -20 380 0 0 {name=l85565273 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 410 0 1 {name=l30266528 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 20 380 0 1 {name=l41474573 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA, top of stack} -20 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=MSA2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 440 350 0 1 {name=l69648528 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 400 380 0 0 {name=l87136066 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 410 0 1 {name=l52767562 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 440 380 0 1 {name=l58440483 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MSA3
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 860 350 0 1 {name=l31922265 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 820 380 0 0 {name=l9442506 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 410 0 1 {name=l20356436 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 860 380 0 1 {name=l31564481 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 380 0 0 {name=MSA4
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l60527181 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 1240 380 0 0 {name=l92128287 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 410 0 1 {name=l42240217 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 1280 380 0 1 {name=l53448262 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA, foot at vssf} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 380 0 0 {name=MB1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 1700 410 0 1 {name=l10446344 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1660 380 0 0 {name=l99532414 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 1700 350 0 1 {name=l76689182 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1700 380 0 1 {name=l21654389 sig_type=std_logic lab=in2p}
T {200 um2 bulk-driven, 80 nA, matches replica} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 380 0 0 {name=MCB1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {lab_pin.sym} 2120 410 0 1 {name=l2526700 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 380 0 0 {name=l2038379 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2120 350 0 1 {name=l70437273 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2120 380 0 1 {name=l81645318 sig_type=std_logic lab=vsrc}
T {cascode, holds main drain near vsrc-0.15 V} 2080 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MB2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 20 670 0 1 {name=l32273410 sig_type=std_logic lab=db2}
C {lab_pin.sym} -20 640 0 0 {name=l83558391 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 20 610 0 1 {name=l35637163 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 20 640 0 1 {name=l27849583 sig_type=std_logic lab=in2n}
T {200 um2 bulk-driven, 80 nA, matches replica} -20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MCB2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {lab_pin.sym} 440 670 0 1 {name=l23934111 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 640 0 0 {name=l10434393 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 610 0 1 {name=l56023538 sig_type=std_logic lab=db2}
C {lab_pin.sym} 440 640 0 1 {name=l44815493 sig_type=std_logic lab=vsrc}
T {cascode, holds main drain near vsrc-0.15 V} 400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MRB1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 860 670 0 1 {name=l22363318 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 820 640 0 0 {name=l95817516 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 860 610 0 1 {name=l80404080 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 860 640 0 1 {name=l17939491 sig_type=std_logic lab=in2p}
T {replica of XMB1, sets gcb from in2p} 820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=MRB2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {lab_pin.sym} 1280 670 0 1 {name=l6241598 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 1240 640 0 0 {name=l5753277 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 1280 610 0 1 {name=l51031317 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1280 640 0 1 {name=l39823272 sig_type=std_logic lab=in2n}
T {replica of XMB2, sets gcb from in2n} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MSB1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 1700 610 0 1 {name=l90314172 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 1660 640 0 0 {name=l85907424 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 670 0 1 {name=l12453226 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1700 640 0 1 {name=l8029399 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA, top of stack} 1660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MSB2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 2120 610 0 1 {name=l41121225 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2080 640 0 0 {name=l50520194 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 670 0 1 {name=l16151690 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 2120 640 0 1 {name=l29913180 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA} 2080 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSB3
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 20 870 0 1 {name=l41064510 sig_type=std_logic lab=sb2}
C {lab_pin.sym} -20 900 0 0 {name=l97183381 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 930 0 1 {name=l18648420 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 20 900 0 1 {name=l29856465 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MSB4
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {lab_pin.sym} 440 870 0 1 {name=l42398548 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 400 900 0 0 {name=l24059383 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 930 0 1 {name=l10309121 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 440 900 0 1 {name=l21517166 sig_type=std_logic lab=vss}
T {8 unit fingers, 160 nA, foot at vssf} 400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=MLX1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 860 870 0 1 {name=l31154418 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 900 0 0 {name=l82192526 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 930 0 1 {name=l8738328 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 860 900 0 1 {name=l19946373 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA, top of stack} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MLX2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 1280 870 0 1 {name=l37406327 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 1240 900 0 0 {name=l54235092 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 930 0 1 {name=l19866588 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 1280 900 0 1 {name=l8658543 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=MLX3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 1700 870 0 1 {name=l21244326 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 1660 900 0 0 {name=l72282434 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 930 0 1 {name=l36028589 sig_type=std_logic lab=lx3}
C {lab_pin.sym} 1700 900 0 1 {name=l10036281 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA} 1660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MLX4
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 2120 870 0 1 {name=l27496235 sig_type=std_logic lab=lx3}
C {lab_pin.sym} 2080 900 0 0 {name=l64145184 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 930 0 1 {name=l29776680 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 2120 900 0 1 {name=l18568635 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA, foot at vssf} 2080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MFX1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 20 1130 0 1 {name=l27439520 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1160 0 0 {name=l98743245 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 1190 0 1 {name=l29833395 sig_type=std_logic lab=fx1}
C {lab_pin.sym} 20 1160 0 1 {name=l16231475 sig_type=std_logic lab=vss}
T {two-high stack of 2 fingers, 80 nA at balance from 40 nA in the CMFB diode, CMFB control; half the stack keeps the vcmfb pole above the CM crossover} -20 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1160 0 0 {name=MFX2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 440 1130 0 1 {name=l55594570 sig_type=std_logic lab=fx1}
C {lab_pin.sym} 400 1160 0 0 {name=l37684373 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 440 1190 0 1 {name=l96684131 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 440 1160 0 1 {name=l7892176 sig_type=std_logic lab=vss}
T {two-high stack of 2 fingers, 80 nA at balance, foot at vssf} 400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=MLY1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 860 1130 0 1 {name=l17529428 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 1160 0 0 {name=l68567536 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 1190 0 1 {name=l39743487 sig_type=std_logic lab=ly1}
C {lab_pin.sym} 860 1160 0 1 {name=l6321383 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA, top of stack} 820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1160 0 0 {name=MLY2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 1280 1130 0 1 {name=l23781337 sig_type=std_logic lab=ly1}
C {lab_pin.sym} 1240 1160 0 0 {name=l57323406 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1190 0 1 {name=l33491578 sig_type=std_logic lab=ly2}
C {lab_pin.sym} 1280 1160 0 1 {name=l22283533 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA} 1240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1160 0 0 {name=MLY3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 1700 1130 0 1 {name=l7619336 sig_type=std_logic lab=ly2}
C {lab_pin.sym} 1660 1160 0 0 {name=l76199381 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 1190 0 1 {name=l49653579 sig_type=std_logic lab=ly3}
C {lab_pin.sym} 1700 1160 0 1 {name=l38445534 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA} 1660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=MLY4
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {lab_pin.sym} 2120 1130 0 1 {name=l20985580 sig_type=std_logic lab=ly3}
C {lab_pin.sym} 2080 1160 0 0 {name=l31781442 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 1190 0 1 {name=l43401670 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 2120 1160 0 1 {name=l32193625 sig_type=std_logic lab=vss}
T {4 unit fingers, 80 nA, foot at vssf} 2080 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MFY1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 20 1390 0 1 {name=l13814530 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1420 0 0 {name=l50261430 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 1450 0 1 {name=l43458385 sig_type=std_logic lab=fy1}
C {lab_pin.sym} 20 1420 0 1 {name=l2606485 sig_type=std_logic lab=vss}
T {two-high stack of 2 fingers, 80 nA at balance from 40 nA in the CMFB diode, CMFB control; half the stack keeps the vcmfb pole above the CM crossover} -20 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1420 0 0 {name=MFY2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 440 1390 0 1 {name=l5475231 sig_type=std_logic lab=fy1}
C {lab_pin.sym} 400 1420 0 0 {name=l51309363 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 440 1450 0 1 {name=l83059141 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 440 1420 0 1 {name=l94267186 sig_type=std_logic lab=vss}
T {two-high stack of 2 fingers, 80 nA at balance, foot at vssf} 400 1470 0 0 0.2 0.2 {}
