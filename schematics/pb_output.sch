v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Class-A Miller output stage} 0 -160 0 0 0.6 0.6 {}
T {Typed out by tools/netlist_to_sch.py from the netlist of the same name in schematics/src; edit that netlist, not this file.} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=in}
C {iopin.sym} 160 -40 0 0 {name=p2 lab=out}
C {iopin.sym} 320 -40 0 0 {name=p3 lab=vbp}
C {iopin.sym} 480 -40 0 0 {name=p4 lab=vrc}
C {iopin.sym} 640 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} 800 -40 0 0 {name=p6 lab=vssf}
C {iopin.sym} 960 -40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MD
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 90 0 1 {name=l91612817 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l71940283 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l43891518 sig_type=std_logic lab=vssf}
C {lab_pin.sym} 20 120 0 1 {name=l19595228 sig_type=std_logic lab=vss}
T {200 nA, in 0.165 V fast_hot to 0.27 V slow_cold, 0.44 pF on in} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MS
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2.5u
ng=10
m=1}
C {lab_pin.sym} 440 150 0 1 {name=l39142572 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 120 0 0 {name=l73511076 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 90 0 1 {name=l83273518 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l72065473 sig_type=std_logic lab=vdd}
T {200 nA, ten fingers of the vbp diode; short L keeps vbp quick to settle at wake} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MRC1
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {lab_pin.sym} 860 90 0 1 {name=l81702725 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 120 0 0 {name=l67259167 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 860 150 0 1 {name=l33981426 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 860 120 0 1 {name=l29505320 sig_type=std_logic lab=vss}
T {triode Rc, twice the replica width over its length} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=MRC2
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1280 90 0 1 {name=l87954634 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1240 120 0 0 {name=l5864831 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 1280 150 0 1 {name=l69318281 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1280 120 0 1 {name=l58110236 sig_type=std_logic lab=vss}
T {triode Rc} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=MRC3
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1700 90 0 1 {name=l71792633 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1660 120 0 0 {name=l97525532 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 1700 150 0 1 {name=l24071334 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1700 120 0 1 {name=l74272237 sig_type=std_logic lab=vss}
T {triode Rc, 2.4 to 3.8 over driver gm, LHP zero above p2} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 120 0 0 {name=CC
model=cap_cmim
spiceprefix=X
w=47u
l=47u
m=1}
C {lab_pin.sym} 2100 90 0 0 {name=l35308059 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2100 150 0 0 {name=l21964856 sig_type=std_logic lab=out}
T {Cc 3.3 pF, top plate on the quiet side} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=PO
model=cparasitic
spiceprefix=X
C=50f
m=1}
C {lab_pin.sym} 0 350 0 0 {name=l39443447 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 410 0 0 {name=l87164746 sig_type=std_logic lab=vss}
T {out, about 500 um of Metal2 to the ADC input} -20 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 380 0 0 {name=PM
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 420 350 0 0 {name=l41503253 sig_type=std_logic lab=cm}
C {lab_pin.sym} 420 410 0 0 {name=l65280965 sig_type=std_logic lab=vss}
T {Rc to Cc link, about 50 um of Metal2 plus the Cc top plate edge} 400 430 0 0 0.2 0.2 {}
