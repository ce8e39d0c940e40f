v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference diode} 0 -280 0 0 0.6 0.6 {}
T {One unit per channel. The host supplies 40 nA per channel into ibias_int,
so vbn keeps the level and charging time of the single buffer.} 0 -220 0 0 0.3 0.3 {}
T {Reference diode, 40 nA,
four in series of 2 units,
2.5 um fingers like
one unit} 520 90 0 0 0.2 0.2 {}
N 150 380 420 380 {}
N 150 440 425 440 {}
N 320 -80 380 -80 {}
N 380 -80 420 -80 {}
N 420 -80 420 -30 {}
N 380 -80 380 0 {}
N 380 0 380 90 {}
N 380 90 380 180 {}
N 380 180 380 270 {}
N 420 0 425 0 {}
N 420 30 420 45 {}
N 420 45 420 60 {}
N 420 90 425 90 {}
N 420 120 420 135 {}
N 420 135 420 150 {}
N 420 180 425 180 {}
N 420 210 420 225 {}
N 420 225 420 240 {}
N 420 270 425 270 {}
N 420 300 420 380 {}
N 425 0 425 90 {}
N 425 90 425 180 {}
N 425 180 425 270 {}
N 425 270 425 440 {}
C {iopin.sym} 320 -80 0 1 {name=p1 lab=ibias_int}
C {iopin.sym} 150 380 0 1 {name=p2 lab=vssf}
C {iopin.sym} 150 440 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MR1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 90 0 0 {name=MR2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MR3
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 270 0 0 {name=MR4
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_wire.sym} 420 45 0 0 {name=l1 lab=r1}
C {lab_wire.sym} 420 135 0 0 {name=l2 lab=r2}
C {lab_wire.sym} 420 225 0 0 {name=l3 lab=r3}
