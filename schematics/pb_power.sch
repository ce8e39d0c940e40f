v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Power sequencing and clamps} 0 -160 0 0 0.6 0.6 {}
T {Typed out by tools/netlist_to_sch.py from the netlist of the same name in schematics/src; edit that netlist, not this file.} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=en}
C {iopin.sym} 160 -40 0 0 {name=p2 lab=ibias}
C {iopin.sym} 320 -40 0 0 {name=p3 lab=ibias_int}
C {iopin.sym} 480 -40 0 0 {name=p4 lab=vbn}
C {iopin.sym} 640 -40 0 0 {name=p5 lab=vbp}
C {iopin.sym} 800 -40 0 0 {name=p6 lab=vrc}
C {iopin.sym} 960 -40 0 0 {name=p7 lab=vsrc}
C {iopin.sym} 1120 -40 0 0 {name=p8 lab=vssf}
C {iopin.sym} 1280 -40 0 0 {name=p9 lab=gca}
C {iopin.sym} 1440 -40 0 0 {name=p10 lab=gcb}
C {iopin.sym} 1600 -40 0 0 {name=p11 lab=gcc}
C {iopin.sym} 1760 -40 0 0 {name=p12 lab=x}
C {iopin.sym} 1920 -40 0 0 {name=p13 lab=y}
C {iopin.sym} 2080 -40 0 0 {name=p14 lab=vcmfb}
C {iopin.sym} 2240 -40 0 0 {name=p15 lab=outp}
C {iopin.sym} 2400 -40 0 0 {name=p16 lab=outn}
C {iopin.sym} 2560 -40 0 0 {name=p17 lab=vcm}
C {iopin.sym} 2720 -40 0 0 {name=p18 lab=vdd}
C {iopin.sym} 2880 -40 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MEA1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 90 0 1 {name=l91612817 sig_type=std_logic lab=early_b}
C {lab_pin.sym} -20 120 0 0 {name=l71940283 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 150 0 1 {name=l43891518 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l19595228 sig_type=std_logic lab=vss}
T {holds early_b low during a slow vdd ramp} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MEA2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 440 150 0 1 {name=l39142572 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 400 120 0 0 {name=l73511076 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 90 0 1 {name=l83273518 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l72065473 sig_type=std_logic lab=vdd}
T {L=0.2u cuts off leakage 3x} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MEB1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 860 90 0 1 {name=l81702725 sig_type=std_logic lab=early}
C {lab_pin.sym} 820 120 0 0 {name=l67259167 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 860 150 0 1 {name=l33981426 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l29505320 sig_type=std_logic lab=vss}
T {drives foot switch gate} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 120 0 0 {name=MEB2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 1280 150 0 1 {name=l69318281 sig_type=std_logic lab=early}
C {lab_pin.sym} 1240 120 0 0 {name=l5864831 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1280 90 0 1 {name=l87954634 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 120 0 1 {name=l58110236 sig_type=std_logic lab=vdd}
T {drives foot switch gate} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=MSW
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1700 150 0 1 {name=l24071334 sig_type=std_logic lab=ibias_int}
C {lab_pin.sym} 1660 120 0 0 {name=l97525532 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1700 90 0 1 {name=l71792633 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 120 0 1 {name=l74272237 sig_type=std_logic lab=vdd}
T {ibias 0.37 V at slow_cold, 0.6 nA off at fast_hot} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MCN
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2120 90 0 1 {name=l56812283 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 120 0 0 {name=l95954739 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 2120 150 0 1 {name=l79228373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 120 0 1 {name=l68020328 sig_type=std_logic lab=vss}
T {discharges 7 pF within a few us} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MFT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 350 0 1 {name=l22012173 sig_type=std_logic lab=vssf}
C {lab_pin.sym} -20 380 0 0 {name=l85565273 sig_type=std_logic lab=early}
C {lab_pin.sym} 20 410 0 1 {name=l30266528 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l41474573 sig_type=std_logic lab=vss}
T {1.3 uA, under 10 mV at slow_cold} -20 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=MDU1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 440 350 0 1 {name=l69648528 sig_type=std_logic lab=sense}
C {lab_pin.sym} 400 380 0 0 {name=l87136066 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 410 0 1 {name=l52767562 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 440 380 0 1 {name=l58440483 sig_type=std_logic lab=vss}
T {copy of one NMOS unit} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MDU2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 860 350 0 1 {name=l31922265 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 820 380 0 0 {name=l9442506 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 410 0 1 {name=l20356436 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 860 380 0 1 {name=l31564481 sig_type=std_logic lab=vss}
T {copy of one NMOS unit} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 380 0 0 {name=MDU3
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l60527181 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1240 380 0 0 {name=l92128287 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 410 0 1 {name=l42240217 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1280 380 0 1 {name=l53448262 sig_type=std_logic lab=vss}
T {copy of one NMOS unit} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 380 0 0 {name=MDU4
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l76689182 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1660 380 0 0 {name=l99532414 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 410 0 1 {name=l10446344 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 1700 380 0 1 {name=l21654389 sig_type=std_logic lab=vss}
T {source on vssf like the bias diode} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 380 0 0 {name=MDS
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 2120 410 0 1 {name=l2526700 sig_type=std_logic lab=pull0}
C {lab_pin.sym} 2080 380 0 0 {name=l2038379 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 2120 350 0 1 {name=l70437273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 380 0 1 {name=l81645318 sig_type=std_logic lab=vdd}
T {enables the pull-up, small gate load on early_b} 2080 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MDP1
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 670 0 1 {name=l32273410 sig_type=std_logic lab=pull1}
C {lab_pin.sym} -20 640 0 0 {name=l83558391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 610 0 1 {name=l35637163 sig_type=std_logic lab=pull0}
C {lab_pin.sym} 20 640 0 1 {name=l27849583 sig_type=std_logic lab=vdd}
T {14 in series, about 4 nA at tt, gates at vss} -20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MDP2
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 440 670 0 1 {name=l23934111 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 400 640 0 0 {name=l10434393 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 610 0 1 {name=l56023538 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 440 640 0 1 {name=l44815493 sig_type=std_logic lab=vdd}
T {pull-up stack} 400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MDP3
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 860 670 0 1 {name=l22363318 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 820 640 0 0 {name=l95817516 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 610 0 1 {name=l80404080 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 860 640 0 1 {name=l17939491 sig_type=std_logic lab=vdd}
T {pull-up stack} 820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=MDP4
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1280 670 0 1 {name=l6241598 sig_type=std_logic lab=pull4}
C {lab_pin.sym} 1240 640 0 0 {name=l5753277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 610 0 1 {name=l51031317 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1280 640 0 1 {name=l39823272 sig_type=std_logic lab=vdd}
T {pull-up stack} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MDP5
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1700 670 0 1 {name=l12453226 sig_type=std_logic lab=pull5}
C {lab_pin.sym} 1660 640 0 0 {name=l85907424 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 610 0 1 {name=l90314172 sig_type=std_logic lab=pull4}
C {lab_pin.sym} 1700 640 0 1 {name=l8029399 sig_type=std_logic lab=vdd}
T {pull-up stack} 1660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MDP6
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 2120 670 0 1 {name=l16151690 sig_type=std_logic lab=pull6}
C {lab_pin.sym} 2080 640 0 0 {name=l50520194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 610 0 1 {name=l41121225 sig_type=std_logic lab=pull5}
C {lab_pin.sym} 2120 640 0 1 {name=l29913180 sig_type=std_logic lab=vdd}
T {pull-up stack} 2080 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDP7
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 930 0 1 {name=l18648420 sig_type=std_logic lab=pull7}
C {lab_pin.sym} -20 900 0 0 {name=l97183381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l41064510 sig_type=std_logic lab=pull6}
C {lab_pin.sym} 20 900 0 1 {name=l29856465 sig_type=std_logic lab=vdd}
T {pull-up stack} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=MDP8
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 440 930 0 1 {name=l10309121 sig_type=std_logic lab=pull8}
C {lab_pin.sym} 400 900 0 0 {name=l24059383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 870 0 1 {name=l42398548 sig_type=std_logic lab=pull7}
C {lab_pin.sym} 440 900 0 1 {name=l21517166 sig_type=std_logic lab=vdd}
T {pull-up stack} 400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MDP9
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 860 930 0 1 {name=l8738328 sig_type=std_logic lab=pull9}
C {lab_pin.sym} 820 900 0 0 {name=l82192526 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 870 0 1 {name=l31154418 sig_type=std_logic lab=pull8}
C {lab_pin.sym} 860 900 0 1 {name=l19946373 sig_type=std_logic lab=vdd}
T {pull-up stack} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=MDP10
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1280 930 0 1 {name=l19866588 sig_type=std_logic lab=pull10}
C {lab_pin.sym} 1240 900 0 0 {name=l54235092 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 870 0 1 {name=l37406327 sig_type=std_logic lab=pull9}
C {lab_pin.sym} 1280 900 0 1 {name=l8658543 sig_type=std_logic lab=vdd}
T {pull-up stack} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=MDP11
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 1700 930 0 1 {name=l36028589 sig_type=std_logic lab=pull11}
C {lab_pin.sym} 1660 900 0 0 {name=l72282434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 870 0 1 {name=l21244326 sig_type=std_logic lab=pull10}
C {lab_pin.sym} 1700 900 0 1 {name=l10036281 sig_type=std_logic lab=vdd}
T {pull-up stack} 1660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MDP12
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 2120 930 0 1 {name=l29776680 sig_type=std_logic lab=pull12}
C {lab_pin.sym} 2080 900 0 0 {name=l64145184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 870 0 1 {name=l27496235 sig_type=std_logic lab=pull11}
C {lab_pin.sym} 2120 900 0 1 {name=l18568635 sig_type=std_logic lab=vdd}
T {pull-up stack} 2080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MDP13
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 1190 0 1 {name=l29833395 sig_type=std_logic lab=pull13}
C {lab_pin.sym} -20 1160 0 0 {name=l98743245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l27439520 sig_type=std_logic lab=pull12}
C {lab_pin.sym} 20 1160 0 1 {name=l16231475 sig_type=std_logic lab=vdd}
T {pull-up stack} -20 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1160 0 0 {name=MDP14
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {lab_pin.sym} 440 1190 0 1 {name=l96684131 sig_type=std_logic lab=sense}
C {lab_pin.sym} 400 1160 0 0 {name=l37684373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1130 0 1 {name=l55594570 sig_type=std_logic lab=pull13}
C {lab_pin.sym} 440 1160 0 1 {name=l7892176 sig_type=std_logic lab=vdd}
T {last of pull-up stack} 400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1160 0 0 {name=MDR
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 860 1190 0 1 {name=l39743487 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 1160 0 0 {name=l68567536 sig_type=std_logic lab=early}
C {lab_pin.sym} 860 1130 0 1 {name=l17529428 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1160 0 1 {name=l6321383 sig_type=std_logic lab=vdd}
T {holds sense at not-valid while en is low} 820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1160 0 0 {name=CDC
model=cap_cmim
spiceprefix=X
w=6u
l=6u
m=1}
C {lab_pin.sym} 1260 1130 0 0 {name=l81044854 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1260 1190 0 0 {name=l58628764 sig_type=std_logic lab=vdd}
T {54 fF, sense tracks vdd during power-up} 1240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1160 0 0 {name=MIA1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1700 1130 0 1 {name=l7619336 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1660 1160 0 0 {name=l76199381 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1700 1190 0 1 {name=l49653579 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1160 0 1 {name=l38445534 sig_type=std_logic lab=vss}
T {holds enable low during a slow vdd ramp} 1660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1160 0 0 {name=MIA2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 2120 1190 0 1 {name=l43401670 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2080 1160 0 0 {name=l31781442 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2120 1130 0 1 {name=l20985580 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1160 0 1 {name=l32193625 sig_type=std_logic lab=vdd}
T {L=0.2u cuts off leakage} 2080 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MIB1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1390 0 1 {name=l13814530 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 1420 0 0 {name=l50261430 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 1450 0 1 {name=l43458385 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1420 0 1 {name=l2606485 sig_type=std_logic lab=vss}
T {minimum L leaks least} -20 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1420 0 0 {name=MIB2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 440 1450 0 1 {name=l83059141 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 400 1420 0 0 {name=l51309363 sig_type=std_logic lab=enable}
C {lab_pin.sym} 440 1390 0 1 {name=l5475231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1420 0 1 {name=l94267186 sig_type=std_logic lab=vdd}
T {L=0.2u cuts off leakage} 400 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1420 0 0 {name=MIC1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 860 1390 0 1 {name=l3904438 sig_type=std_logic lab=release}
C {lab_pin.sym} 820 1420 0 0 {name=l45269209 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 860 1450 0 1 {name=l53368477 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1420 0 1 {name=l42160432 sig_type=std_logic lab=vss}
T {own driver keeps vcm leakage off enable} 820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1420 0 0 {name=MIC2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 1280 1450 0 1 {name=l78066920 sig_type=std_logic lab=release}
C {lab_pin.sym} 1240 1420 0 0 {name=l43698416 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1280 1390 0 1 {name=l24700478 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1420 0 1 {name=l20276651 sig_type=std_logic lab=vdd}
T {drives the output clamp gates} 1240 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1420 0 0 {name=CEN
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 1680 1390 0 0 {name=l89303645 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1680 1450 0 0 {name=l67969270 sig_type=std_logic lab=vss}
T {96 fF, enable starts low during a vdd ramp} 1660 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1420 0 0 {name=CENB
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 2100 1390 0 0 {name=l57509772 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2100 1450 0 0 {name=l84131271 sig_type=std_logic lab=vdd}
T {96 fF, header gate follows vdd during a ramp} 2080 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MHD
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 20 1710 0 1 {name=l68100113 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} -20 1680 0 0 {name=l47731688 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 1650 0 1 {name=l189540 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l79308158 sig_type=std_logic lab=vdd}
T {0.75 uA, under 10 mV at slow_cold} -20 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1680 0 0 {name=MKGCA
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 440 1710 0 1 {name=l59760814 sig_type=std_logic lab=gca}
C {lab_pin.sym} 400 1680 0 0 {name=l49302481 sig_type=std_logic lab=enable}
C {lab_pin.sym} 440 1650 0 1 {name=l91850241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1680 0 1 {name=l80642196 sig_type=std_logic lab=vdd}
T {holds gca at vdd until enable} 400 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1680 0 0 {name=MKGCB
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 860 1710 0 1 {name=l58190021 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 820 1680 0 0 {name=l31644219 sig_type=std_logic lab=enable}
C {lab_pin.sym} 860 1650 0 1 {name=l44577377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1680 0 1 {name=l55785422 sig_type=std_logic lab=vdd}
T {holds gcb at vdd until enable} 820 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1680 0 0 {name=MKGCC
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 1280 1710 0 1 {name=l29585105 sig_type=std_logic lab=gcc}
C {lab_pin.sym} 1240 1680 0 0 {name=l30073426 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 1650 0 1 {name=l22693596 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1680 0 1 {name=l33901641 sig_type=std_logic lab=vdd}
T {holds gcc at vdd until enable} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1680 0 0 {name=MKVRC
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 1700 1710 0 1 {name=l48279929 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 1660 1680 0 0 {name=l21734127 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1700 1650 0 1 {name=l54487469 sig_type=std_logic lab=early}
C {lab_pin.sym} 1700 1680 0 1 {name=l65695514 sig_type=std_logic lab=vdd}
T {fed from early: holds Rc on from en to enable, so Cc slows x from the first moment, and lets the Rc replica go dark while en is low} 1660 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1680 0 0 {name=MKVBP
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 2120 1710 0 1 {name=l19675013 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 1680 0 0 {name=l14693491 sig_type=std_logic lab=early}
C {lab_pin.sym} 2120 1650 0 1 {name=l32603688 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1680 0 1 {name=l43811733 sig_type=std_logic lab=vdd}
T {holds vbp at vdd while en is low} 2080 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MKX
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1910 0 1 {name=l76891213 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1940 0 0 {name=l61356678 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 1970 0 1 {name=l54475123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1940 0 1 {name=l65683168 sig_type=std_logic lab=vss}
T {holds x at vss until enable} -20 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1940 0 0 {name=MKY
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 440 1910 0 1 {name=l93857123 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 1940 0 0 {name=l11767320 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 440 1970 0 1 {name=l46135824 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1940 0 1 {name=l17350922 sig_type=std_logic lab=vss}
T {holds y at vss until enable} 400 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1940 0 0 {name=MKCS
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=2.5u
ng=2
m=1}
C {lab_pin.sym} 860 1970 0 1 {name=l44565031 sig_type=std_logic lab=vseed}
C {lab_pin.sym} 820 1940 0 0 {name=l18019229 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1910 0 1 {name=l66981121 sig_type=std_logic lab=early}
C {lab_pin.sym} 860 1940 0 1 {name=l55773076 sig_type=std_logic lab=vdd}
T {copy of the vbp diode fed from early, 40 nA into the CMFB diode sets vcmfb at its balance until enable, dark while en is low} 820 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1940 0 0 {name=MKCW
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l84039885 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1240 1940 0 0 {name=l18408389 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 1910 0 1 {name=l36318586 sig_type=std_logic lab=vseed}
C {lab_pin.sym} 1280 1940 0 1 {name=l62024985 sig_type=std_logic lab=vdd}
T {opens at enable, when the CMFB sense pair takes over} 1240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1940 0 0 {name=MKCG
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1700 1910 0 1 {name=l57071029 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1660 1940 0 0 {name=l8109137 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1700 1970 0 1 {name=l201886 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1940 0 1 {name=l45862984 sig_type=std_logic lab=vss}
T {holds vcmfb at vss while en is low, so the steered loads stay off} 1660 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1940 0 0 {name=MKOUTP
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 2120 1970 0 1 {name=l93949977 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 1940 0 0 {name=l28318481 sig_type=std_logic lab=release}
C {lab_pin.sym} 2120 1910 0 1 {name=l46228678 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1940 0 1 {name=l17258068 sig_type=std_logic lab=vdd}
T {gate at 0 V, holds 200 nA within 8 mV at slow_cold} 2080 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MKOUTN
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 20 2230 0 1 {name=l40850133 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2200 0 0 {name=l74981668 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 2170 0 1 {name=l63266223 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2200 0 1 {name=l52058178 sig_type=std_logic lab=vdd}
T {gate at 0 V, holds 200 nA within 8 mV at slow_cold} -20 2250 0 0 0.2 0.2 {}
