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
T {200 nA, in near 0.17 V fast_hot and 0.27 V slow_cold} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MS
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=10u
ng=10
m=1}
C {lab_pin.sym} 440 150 0 1 {name=l39142572 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 120 0 0 {name=l73511076 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 90 0 1 {name=l83273518 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l72065473 sig_type=std_logic lab=vdd}
T {200 nA, ten fingers of the vbp diode} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MRC
model=sg13_lv_nmos
spiceprefix=X
w=27u
l=2u
ng=3
m=1}
C {lab_pin.sym} 860 90 0 1 {name=l81702725 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 120 0 0 {name=l67259167 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 860 150 0 1 {name=l33981426 sig_type=std_logic lab=cm}
C {lab_pin.sym} 860 120 0 1 {name=l29505320 sig_type=std_logic lab=vss}
T {triode Rc, about twice the driver 1/gm} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 120 0 0 {name=CC
model=cap_cmim
spiceprefix=X
w=47u
l=47u
m=1}
C {lab_pin.sym} 1260 90 0 0 {name=l45218151 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1260 150 0 0 {name=l22802061 sig_type=std_logic lab=out}
T {Cc 3.3 pF, top plate on the quiet side} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 120 0 0 {name=PO
model=cparasitic
spiceprefix=X
C=50f
m=1}
C {lab_pin.sym} 1680 90 0 0 {name=l51470060 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 150 0 0 {name=l90170983 sig_type=std_logic lab=vss}
T {out, about 500 um of Metal2 to the pad side} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 120 0 0 {name=PM
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 2100 90 0 0 {name=l35308059 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2100 150 0 0 {name=l21964856 sig_type=std_logic lab=vss}
T {Rc to Cc link, local} 2080 170 0 0 0.2 0.2 {}
