v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bulk-driven input cells} 0 -640 0 0 0.6 0.6 {}
T {Two pseudo-differential cells without tail, 80 nA per main device. Cell A senses in1p and in1n, cell B in2p and in2n, and both feed x and y.} 0 -580 0 0 0.3 0.3 {}
T {cell B, x side} 380 -480 0 0 0.3 0.3 {}
T {cell A, x side} 830 -480 0 0 0.3 0.3 {}
T {cell A replicas and sink} 1240 -480 0 0 0.3 0.3 {}
T {cell B replicas and sink} 1830 -480 0 0 0.3 0.3 {}
T {cell A, y side} 2450 -480 0 0 0.3 0.3 {}
T {cell B, y side} 2900 -480 0 0 0.3 0.3 {}
T {200 um2 bulk-driven,
80 nA, sized as its
replica} 160 -335 0 0 0.2 0.2 {}
T {Cascode, holds the
main drain near
vsrc - 0.15 V} 160 -235 0 0 0.2 0.2 {}
T {Steered x load, two in
series of 2 fingers. 80 nA
at balance from 40 nA in
the CMFB diode. Half the
stack keeps the vcmfb
pole above the CM
crossover.} 160 -40 0 0 0.2 0.2 {}
T {Four of the eight load
units are steered. The
CMFB gain divides the
sink-to-load Vds error
at the output common
mode.} 160 140 0 0 0.2 0.2 {}
T {200 um2 bulk-driven,
80 nA, sized as its
replica} 610 -335 0 0 0.2 0.2 {}
T {Cascode, holds the
main drain near
vsrc - 0.15 V} 610 -235 0 0 0.2 0.2 {}
T {Fixed x load, four in
series of 4 unit fingers,
80 nA} 610 -20 0 0 0.2 0.2 {}
T {Replica of MA1,
sets gca from in1p} 1250 -185 0 0 0.2 0.2 {}
T {Replica of MA2,
sets gca from in1n} 1420 -185 0 0 0.2 0.2 {}
T {2Ib sink, 160 nA,
four in series of
8 unit fingers} 1490 -40 0 0 0.2 0.2 {}
T {Replica of MB1,
sets gcb from in2p} 1885 -185 0 0 0.2 0.2 {}
T {2Ib sink, 160 nA,
four in series of
8 unit fingers} 1730 -40 0 0 0.2 0.2 {}
T {Replica of MB2,
sets gcb from in2n} 2055 -185 0 0 0.2 0.2 {}
T {200 um2 bulk-driven,
80 nA, sized as its
replica} 2620 -335 0 0 0.2 0.2 {}
T {Cascode, holds the
main drain near
vsrc - 0.15 V} 2620 -235 0 0 0.2 0.2 {}
T {Fixed y load, four in
series of 4 unit fingers,
80 nA} 2620 -20 0 0 0.2 0.2 {}
T {200 um2 bulk-driven,
80 nA, sized as its
replica} 3070 -335 0 0 0.2 0.2 {}
T {Cascode, holds the
main drain near
vsrc - 0.15 V} 3070 -235 0 0 0.2 0.2 {}
T {Steered y load, two in
series of 2 fingers. 80 nA
at balance from 40 nA in
the CMFB diode. Half the
stack keeps the vcmfb
pole above the CM
crossover.} 3070 -40 0 0 0.2 0.2 {}
T {CMFB replicas' sink and vcmfb diode} 3340 -480 0 0 0.3 0.3 {}
T {CMFB replica sink,
40 nA, four in series
of 2 unit fingers, a
quarter of a 2Ib sink.
Drawn in the sinks'
array so the ratio
holds.} 3480 -40 0 0 0.2 0.2 {}
T {vcmfb diode, two in
series of 1 finger,
40 nA. Same stack as
the steered loads, so
they take twice its
current. Drawn in
their array.} 3780 -40 0 0 0.2 0.2 {}
N 150 -420 3260 -420 {}
N 150 340 3260 340 {}
N 150 400 3260 400 {}
N 430 -340 430 -420 {}
N 430 -310 425 -310 {}
N 425 -310 425 -360 {}
N 425 -360 345 -360 {}
N 430 -280 430 -260 {}
N 430 -260 430 -240 {}
N 430 -210 425 -210 {}
N 425 -210 425 -256 {}
N 425 -256 345 -256 {}
N 430 -180 430 -110 {}
N 430 -110 430 -60 {}
N 430 -110 655 -110 {}
N 655 -110 880 -110 {}
N 430 0 430 15 {}
N 430 15 430 30 {}
N 430 90 430 340 {}
N 470 -30 470 60 {}
N 430 -30 425 -30 {}
N 430 60 425 60 {}
N 425 -30 425 60 {}
N 425 60 425 400 {}
N 880 -340 880 -420 {}
N 880 -310 875 -310 {}
N 875 -310 875 -360 {}
N 875 -360 795 -360 {}
N 880 -280 880 -260 {}
N 880 -260 880 -240 {}
N 880 -210 875 -210 {}
N 875 -210 875 -256 {}
N 875 -256 795 -256 {}
N 880 -180 880 -110 {}
N 880 -110 880 -60 {}
N 880 0 880 15 {}
N 880 15 880 30 {}
N 880 90 880 105 {}
N 880 105 880 120 {}
N 880 180 880 195 {}
N 880 195 880 210 {}
N 880 270 880 340 {}
N 920 -30 920 60 {}
N 920 60 920 150 {}
N 920 150 920 240 {}
N 880 -30 875 -30 {}
N 880 60 875 60 {}
N 880 150 875 150 {}
N 880 240 875 240 {}
N 875 -30 875 60 {}
N 875 60 875 150 {}
N 875 150 875 240 {}
N 875 240 875 400 {}
N 1280 -340 1280 -420 {}
N 1520 -340 1520 -420 {}
N 1280 -310 1275 -310 {}
N 1275 -310 1275 -360 {}
N 1275 -360 1195 -360 {}
N 1520 -310 1525 -310 {}
N 1525 -310 1525 -360 {}
N 1525 -360 1605 -360 {}
N 1320 -310 1360 -310 {}
N 1360 -310 1480 -310 {}
N 1360 -310 1360 -200 {}
N 1280 -280 1280 -200 {}
N 1520 -280 1520 -200 {}
N 1280 -200 1360 -200 {}
N 1360 -200 1400 -200 {}
N 1400 -200 1520 -200 {}
N 1400 -200 1400 -130 {}
N 1400 -130 1400 -60 {}
N 1400 0 1400 15 {}
N 1400 15 1400 30 {}
N 1400 90 1400 105 {}
N 1400 105 1400 120 {}
N 1400 180 1400 195 {}
N 1400 195 1400 210 {}
N 1400 270 1400 340 {}
N 1360 -30 1360 60 {}
N 1360 60 1360 150 {}
N 1360 150 1360 240 {}
N 1400 -30 1405 -30 {}
N 1400 60 1405 60 {}
N 1400 150 1405 150 {}
N 1400 240 1405 240 {}
N 1405 -30 1405 60 {}
N 1405 60 1405 150 {}
N 1405 150 1405 240 {}
N 1405 240 1405 400 {}
N 1880 -340 1880 -420 {}
N 2120 -340 2120 -420 {}
N 1880 -310 1875 -310 {}
N 1875 -310 1875 -360 {}
N 1875 -360 1795 -360 {}
N 2120 -310 2125 -310 {}
N 2125 -310 2125 -360 {}
N 2125 -360 2205 -360 {}
N 1920 -310 2040 -310 {}
N 2040 -310 2080 -310 {}
N 2040 -310 2040 -200 {}
N 1880 -280 1880 -200 {}
N 2120 -280 2120 -200 {}
N 1880 -200 2000 -200 {}
N 2000 -200 2040 -200 {}
N 2040 -200 2120 -200 {}
N 2000 -200 2000 -130 {}
N 2000 -130 2000 -60 {}
N 2000 0 2000 15 {}
N 2000 15 2000 30 {}
N 2000 90 2000 105 {}
N 2000 105 2000 120 {}
N 2000 180 2000 195 {}
N 2000 195 2000 210 {}
N 2000 270 2000 340 {}
N 2040 -30 2040 60 {}
N 2040 60 2040 150 {}
N 2040 150 2040 240 {}
N 2000 -30 1995 -30 {}
N 2000 60 1995 60 {}
N 2000 150 1995 150 {}
N 2000 240 1995 240 {}
N 1995 -30 1995 60 {}
N 1995 60 1995 150 {}
N 1995 150 1995 240 {}
N 1995 240 1995 400 {}
N 2520 -340 2520 -420 {}
N 2520 -310 2525 -310 {}
N 2525 -310 2525 -360 {}
N 2525 -360 2605 -360 {}
N 2520 -280 2520 -260 {}
N 2520 -260 2520 -240 {}
N 2520 -210 2525 -210 {}
N 2525 -210 2525 -256 {}
N 2525 -256 2605 -256 {}
N 2520 -180 2520 -110 {}
N 2520 -110 2520 -60 {}
N 2520 -110 2745 -110 {}
N 2745 -110 2970 -110 {}
N 2520 0 2520 15 {}
N 2520 15 2520 30 {}
N 2520 90 2520 105 {}
N 2520 105 2520 120 {}
N 2520 180 2520 195 {}
N 2520 195 2520 210 {}
N 2520 270 2520 340 {}
N 2480 -30 2480 60 {}
N 2480 60 2480 150 {}
N 2480 150 2480 240 {}
N 2520 -30 2525 -30 {}
N 2520 60 2525 60 {}
N 2520 150 2525 150 {}
N 2520 240 2525 240 {}
N 2525 -30 2525 60 {}
N 2525 60 2525 150 {}
N 2525 150 2525 240 {}
N 2525 240 2525 400 {}
N 2970 -340 2970 -420 {}
N 2970 -310 2975 -310 {}
N 2975 -310 2975 -360 {}
N 2975 -360 3055 -360 {}
N 2970 -280 2970 -260 {}
N 2970 -260 2970 -240 {}
N 2970 -210 2975 -210 {}
N 2975 -210 2975 -256 {}
N 2975 -256 3055 -256 {}
N 2970 -180 2970 -110 {}
N 2970 -110 2970 -60 {}
N 2970 0 2970 15 {}
N 2970 15 2970 30 {}
N 2970 90 2970 340 {}
N 2930 -30 2930 60 {}
N 2970 -30 2975 -30 {}
N 2970 60 2975 60 {}
N 2975 -30 2975 60 {}
N 2975 60 2975 400 {}
C {iopin.sym} 30 -300 0 0 {name=p1 lab=in1p}
C {iopin.sym} 30 -260 0 0 {name=p2 lab=in1n}
C {iopin.sym} 30 -220 0 0 {name=p3 lab=in2p}
C {iopin.sym} 30 -180 0 0 {name=p4 lab=in2n}
C {iopin.sym} 30 -140 0 0 {name=p5 lab=x}
C {iopin.sym} 30 -100 0 0 {name=p6 lab=y}
C {iopin.sym} 30 -60 0 0 {name=p7 lab=gca}
C {iopin.sym} 30 -20 0 0 {name=p8 lab=gcb}
C {iopin.sym} 30 140 0 0 {name=p15 lab=gcc}
C {iopin.sym} 30 20 0 0 {name=p9 lab=vcmfb}
C {iopin.sym} 30 60 0 0 {name=p10 lab=vbn}
C {iopin.sym} 30 100 0 0 {name=p11 lab=vbpc}
C {iopin.sym} 150 -420 0 1 {name=p12 lab=vsrc}
C {iopin.sym} 150 340 0 1 {name=p13 lab=vssf}
C {iopin.sym} 150 400 0 1 {name=p14 lab=vss}
C {iopin.sym} 30 180 0 0 {name=p16 lab=da1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -310 0 1 {name=MA1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -210 0 1 {name=MCA1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -310 0 0 {name=MA2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -210 0 0 {name=MCA2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -310 0 1 {name=MRA1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -310 0 0 {name=MRA2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -30 0 0 {name=MSA1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=MSA2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 150 0 0 {name=MSA3
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 240 0 0 {name=MSA4
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -310 0 1 {name=MB1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -210 0 1 {name=MCB1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -310 0 0 {name=MB2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -210 0 0 {name=MCB2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -310 0 1 {name=MRB1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -310 0 0 {name=MRB2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -30 0 1 {name=MSB1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 60 0 1 {name=MSB2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 150 0 1 {name=MSB3
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 240 0 1 {name=MSB4
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=8
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -30 0 1 {name=MLX1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 1 {name=MLX2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 1 {name=MLX3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 1 {name=MLX4
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -30 0 1 {name=MFX1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 1 {name=MFX2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -30 0 0 {name=MLY1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=MLY2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 150 0 0 {name=MLY3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 240 0 0 {name=MLY4
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=10u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -30 0 0 {name=MFY1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 60 0 0 {name=MFY2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {lab_pin.sym} 345 -360 0 0 {name=l1 lab=in2p}
C {lab_pin.sym} 345 -256 0 0 {name=l2 lab=vsrc}
C {lab_pin.sym} 470 -310 0 1 {name=l3 lab=gcb}
C {lab_pin.sym} 470 -210 0 1 {name=l4 lab=vbpc}
C {lab_wire.sym} 430 -260 0 1 {name=l5 lab=db1}
C {lab_wire.sym} 655 -110 0 0 {name=l6 lab=x}
C {lab_wire.sym} 430 15 0 1 {name=l7 lab=fx1}
C {lab_pin.sym} 470 -30 0 1 {name=l8 lab=vcmfb}
C {lab_pin.sym} 795 -360 0 0 {name=l9 lab=in1p}
C {lab_pin.sym} 795 -256 0 0 {name=l10 lab=vsrc}
C {lab_pin.sym} 920 -310 0 1 {name=l11 lab=gca}
C {lab_pin.sym} 920 -210 0 1 {name=l12 lab=vbpc}
C {lab_wire.sym} 880 -260 0 1 {name=l13 lab=da1}
C {lab_wire.sym} 880 15 0 1 {name=l14 lab=lx1}
C {lab_wire.sym} 880 105 0 1 {name=l15 lab=lx2}
C {lab_wire.sym} 880 195 0 1 {name=l16 lab=lx3}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1195 -360 0 0 {name=l18 lab=in1p}
C {lab_pin.sym} 1605 -360 0 1 {name=l19 lab=in1n}
C {lab_pin.sym} 1400 -130 0 0 {name=l20 lab=gca}
C {lab_wire.sym} 1400 15 0 0 {name=l21 lab=sa1}
C {lab_wire.sym} 1400 105 0 0 {name=l22 lab=sa2}
C {lab_wire.sym} 1400 195 0 0 {name=l23 lab=sa3}
C {lab_pin.sym} 1360 -30 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1795 -360 0 0 {name=l25 lab=in2p}
C {lab_pin.sym} 2205 -360 0 1 {name=l26 lab=in2n}
C {lab_pin.sym} 2000 -130 0 1 {name=l27 lab=gcb}
C {lab_wire.sym} 2000 15 0 1 {name=l28 lab=sb1}
C {lab_wire.sym} 2000 105 0 1 {name=l29 lab=sb2}
C {lab_wire.sym} 2000 195 0 1 {name=l30 lab=sb3}
C {lab_pin.sym} 2040 -30 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 2605 -360 0 1 {name=l32 lab=in1n}
C {lab_pin.sym} 2605 -256 0 1 {name=l33 lab=vsrc}
C {lab_pin.sym} 2480 -310 0 0 {name=l34 lab=gca}
C {lab_pin.sym} 2480 -210 0 0 {name=l35 lab=vbpc}
C {lab_wire.sym} 2520 -260 0 0 {name=l36 lab=da2}
C {lab_wire.sym} 2745 -110 0 0 {name=l37 lab=y}
C {lab_wire.sym} 2520 15 0 0 {name=l38 lab=ly1}
C {lab_wire.sym} 2520 105 0 0 {name=l39 lab=ly2}
C {lab_wire.sym} 2520 195 0 0 {name=l40 lab=ly3}
C {lab_pin.sym} 2480 -30 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 3055 -360 0 1 {name=l42 lab=in2n}
C {lab_pin.sym} 3055 -256 0 1 {name=l43 lab=vsrc}
C {lab_pin.sym} 2930 -310 0 0 {name=l44 lab=gcb}
C {lab_pin.sym} 2930 -210 0 0 {name=l45 lab=vbpc}
C {lab_wire.sym} 2970 -260 0 0 {name=l46 lab=db2}
C {lab_wire.sym} 2970 15 0 0 {name=l47 lab=fy1}
C {lab_pin.sym} 2930 -30 0 0 {name=l48 lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -30 0 0 {name=MSC1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=MSC2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=MSC3
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 240 0 0 {name=MSC4
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -30 0 0 {name=MDC1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 60 0 0 {name=MDC2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {lab_pin.sym} 3420 -60 0 0 {name=l90 lab=gcc}
C {lab_wire.sym} 3420 0 0 0 {name=l91 lab=sc1}
C {lab_pin.sym} 3380 -30 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 3420 -30 0 0 {name=l93 lab=vss}
C {lab_wire.sym} 3420 30 0 0 {name=l94 lab=sc1}
C {lab_wire.sym} 3420 90 0 0 {name=l95 lab=sc2}
C {lab_pin.sym} 3380 60 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 3420 60 0 0 {name=l97 lab=vss}
C {lab_wire.sym} 3420 120 0 0 {name=l98 lab=sc2}
C {lab_wire.sym} 3420 180 0 0 {name=l99 lab=sc3}
C {lab_pin.sym} 3380 150 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 3420 150 0 0 {name=l101 lab=vss}
C {lab_wire.sym} 3420 210 0 0 {name=l102 lab=sc3}
C {lab_pin.sym} 3420 270 0 0 {name=l103 lab=vssf}
C {lab_pin.sym} 3380 240 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 3420 240 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 3720 -60 0 0 {name=l106 lab=vcmfb}
C {lab_wire.sym} 3720 0 0 0 {name=l107 lab=dc1}
C {lab_pin.sym} 3680 -30 0 0 {name=l108 lab=vcmfb}
C {lab_pin.sym} 3720 -30 0 0 {name=l109 lab=vss}
C {lab_wire.sym} 3720 30 0 0 {name=l110 lab=dc1}
C {lab_pin.sym} 3720 90 0 0 {name=l111 lab=vssf}
C {lab_pin.sym} 3680 60 0 0 {name=l112 lab=vcmfb}
C {lab_pin.sym} 3720 60 0 0 {name=l113 lab=vss}
