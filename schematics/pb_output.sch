v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Class-A Miller output stage} 140 -520 0 0 0.6 0.6 {}
T {One per output, placed twice in pb_fdda. 200 nA each.} 140 -470 0 0 0.3 0.3 {}
T {Triode Rc, twice the width
over length of the replica
in pb_bias. 2.4 to 3.8 over
driver gm puts the LHP zero
above p2.} 20 -230 0 0 0.2 0.2 {}
T {Cc 3.3 pF, top plate (cm)
on the quiet side} 560 280 0 0 0.2 0.2 {}
T {Source, 200 nA, ten fingers
of the vbp diode. Short L
keeps vbp quick to settle
at wake. Source on the
channel's output header,
bulk on vdd.} 900 -240 0 0 0.2 0.2 {}
T {Driver, 200 nA. Vgs 0.165 V
at fast_hot to 0.27 V at
slow_cold, 0.44 pF on in.} 900 350 0 0 0.2 0.2 {}
N 140 -380 960 -380 {}
N 140 500 960 500 {}
N 140 560 960 560 {}
N 380 -250 380 -300 {}
N 380 -300 220 -300 {}
N 220 -300 220 380 {}
N 140 380 220 380 {}
N 220 380 740 380 {}
N 380 -190 380 -160 {}
N 380 -100 380 -70 {}
N 420 -220 420 -130 {}
N 420 -130 420 -40 {}
N 420 -130 500 -130 {}
N 380 -220 375 -220 {}
N 380 -130 375 -130 {}
N 380 -40 375 -40 {}
N 375 -220 375 -130 {}
N 375 -130 375 -40 {}
N 375 -40 375 60 {}
N 380 -10 380 20 {}
N 380 20 480 20 {}
N 480 20 620 20 {}
N 620 20 620 170 {}
N 620 230 620 260 {}
N 620 260 780 260 {}
N 780 -230 780 -260 {}
N 780 -260 640 -260 {}
N 780 -200 785 -200 {}
N 785 -200 785 -380 {}
N 740 -200 680 -200 {}
N 780 -170 780 0 {}
N 780 0 780 260 {}
N 780 260 780 350 {}
N 780 0 860 0 {}
N 860 0 920 0 {}
N 780 410 780 500 {}
N 780 380 785 380 {}
N 785 380 785 560 {}
C {iopin.sym} 140 380 0 1 {name=p1 lab=in}
C {iopin.sym} 920 0 0 0 {name=p2 lab=out}
C {iopin.sym} 680 -200 0 1 {name=p3 lab=vbp}
C {iopin.sym} 500 -130 0 0 {name=p4 lab=vrc}
C {iopin.sym} 640 -260 0 1 {name=p5 lab=vso}
C {iopin.sym} 140 -380 0 1 {name=p6 lab=vdd}
C {iopin.sym} 140 500 0 1 {name=p7 lab=vssf}
C {iopin.sym} 140 560 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 380 0 0 {name=MD
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MS
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2.5u
ng=10
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 1 {name=MRC1
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -130 0 1 {name=MRC2
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 1 {name=MRC3
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=2u
ng=2
m=1}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CC
model=cap_cmim
spiceprefix=X
w=47u
l=47u
m=1}
C {lab_wire.sym} 380 -175 0 1 {name=l1 lab=rc1}
C {lab_wire.sym} 380 -85 0 1 {name=l2 lab=rc2}
C {lab_wire.sym} 440 20 0 0 {name=l3 lab=cm}
C {lab_pin.sym} 375 60 0 0 {name=l4 lab=vss}
