v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bulk-driven CMFB cell} 0 -640 0 0 0.6 0.6 {}
T {MP and MN sense outp and outn on their bulks, the replicas hold gcc at vcm, and both halves feed the vcmfb diode. 20 nA per device.} 0 -580 0 0 0.3 0.3 {}
T {replicas at vcm and sink} 540 -480 0 0 0.3 0.3 {}
T {sense pair and vcmfb diode} 1530 -480 0 0 0.3 0.3 {}
T {wire estimates} 2240 130 0 0 0.3 0.3 {}
T {Replica of MP,
bulk at vcm} 550 -185 0 0 0.2 0.2 {}
T {Replica of MN,
bulk at vcm} 720 -185 0 0 0.2 0.2 {}
T {Replica sink, 40 nA,
four in series of
2 unit fingers} 790 -40 0 0 0.2 0.2 {}
T {100 um2 for offset,
20 nA in deep weak
inversion} 1060 -335 0 0 0.2 0.2 {}
T {Cascode, same density
as the input cascodes} 1060 -235 0 0 0.2 0.2 {}
T {vcmfb diode, two in
series of 1 finger,
40 nA. Same stack as
the steered loads, so
they take twice its
current.} 1790 -40 0 0 0.2 0.2 {}
T {100 um2 for offset,
20 nA in deep weak
inversion} 2120 -335 0 0 0.2 0.2 {}
T {Cascode, same density
as the input cascodes} 2120 -235 0 0 0.2 0.2 {}
T {PF   vcmfb, about 200 um of Metal2 to both load pairs
PG   gcc, local
PSP  sensep, two wells and 100 um of Metal2
PSN  sensen, two wells and 100 um of Metal2
PV   vcm, two wells and 100 um of Metal2} 2240 430 0 0 0.2 0.2 {}
N 150 -420 2200 -420 {}
N 150 340 1980 340 {}
N 150 400 2860 400 {}
N 580 -340 580 -420 {}
N 820 -340 820 -420 {}
N 580 -310 575 -310 {}
N 575 -310 575 -360 {}
N 575 -360 495 -360 {}
N 820 -310 825 -310 {}
N 825 -310 825 -360 {}
N 825 -360 905 -360 {}
N 620 -310 660 -310 {}
N 660 -310 780 -310 {}
N 660 -310 660 -200 {}
N 580 -280 580 -200 {}
N 820 -280 820 -200 {}
N 580 -200 660 -200 {}
N 660 -200 700 -200 {}
N 700 -200 820 -200 {}
N 700 -200 700 -130 {}
N 700 -130 700 -60 {}
N 700 0 700 15 {}
N 700 15 700 30 {}
N 700 90 700 105 {}
N 700 105 700 120 {}
N 700 180 700 195 {}
N 700 195 700 210 {}
N 700 270 700 340 {}
N 660 -30 660 60 {}
N 660 60 660 150 {}
N 660 150 660 240 {}
N 700 -30 705 -30 {}
N 700 60 705 60 {}
N 700 150 705 150 {}
N 700 240 705 240 {}
N 705 -30 705 60 {}
N 705 60 705 150 {}
N 705 150 705 240 {}
N 705 240 705 400 {}
N 1380 -340 1380 -420 {}
N 1380 -310 1375 -310 {}
N 1375 -310 1375 -360 {}
N 1375 -360 1295 -360 {}
N 1380 -280 1380 -260 {}
N 1380 -260 1380 -240 {}
N 1380 -210 1375 -210 {}
N 1375 -210 1375 -256 {}
N 1375 -256 1295 -256 {}
N 1380 -180 1380 -110 {}
N 1380 -110 1540 -110 {}
N 1540 -110 1700 -110 {}
N 1700 -110 2020 -110 {}
N 2020 -180 2020 -110 {}
N 1700 -110 1700 -80 {}
N 1700 -80 1700 -60 {}
N 1660 -80 1700 -80 {}
N 1660 -80 1660 -30 {}
N 1660 -30 1660 60 {}
N 1700 0 1700 15 {}
N 1700 15 1700 30 {}
N 1700 90 1700 340 {}
N 1700 -30 1705 -30 {}
N 1700 60 1705 60 {}
N 1705 -30 1705 60 {}
N 1705 60 1705 400 {}
N 2020 -340 2020 -420 {}
N 2020 -310 2025 -310 {}
N 2025 -310 2025 -360 {}
N 2025 -360 2105 -360 {}
N 2020 -280 2020 -260 {}
N 2020 -260 2020 -240 {}
N 2020 -210 2025 -210 {}
N 2025 -210 2025 -256 {}
N 2025 -256 2105 -256 {}
N 2300 240 2300 200 {}
N 2420 240 2420 200 {}
N 2540 240 2540 200 {}
N 2660 240 2660 200 {}
N 2780 240 2780 200 {}
N 2300 300 2300 400 {}
N 2420 300 2420 400 {}
N 2540 300 2540 400 {}
N 2660 300 2660 400 {}
N 2780 300 2780 400 {}
C {iopin.sym} 30 -300 0 0 {name=p1 lab=sensep}
C {iopin.sym} 30 -260 0 0 {name=p2 lab=sensen}
C {iopin.sym} 30 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} 30 -180 0 0 {name=p4 lab=vcmfb}
C {iopin.sym} 30 -140 0 0 {name=p5 lab=gcc}
C {iopin.sym} 30 -100 0 0 {name=p6 lab=vbn}
C {iopin.sym} 30 -60 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 150 -420 0 1 {name=p8 lab=vsrc}
C {iopin.sym} 150 340 0 1 {name=p9 lab=vssf}
C {iopin.sym} 150 400 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -310 0 1 {name=MP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -210 0 1 {name=MCP
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -310 0 0 {name=MN
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -210 0 0 {name=MCN
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -310 0 1 {name=MRP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -310 0 0 {name=MRN
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -30 0 0 {name=MS1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=MS2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=MS3
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MS4
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -30 0 0 {name=MD1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MD2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/cap_cpara.sym} 2300 270 0 0 {name=PF
model=cparasitic
spiceprefix=X
C=20f
m=1}
C {sg13g2_pr/cap_cpara.sym} 2420 270 0 0 {name=PG
model=cparasitic
spiceprefix=X
C=5f
m=1}
C {sg13g2_pr/cap_cpara.sym} 2540 270 0 0 {name=PSP
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {sg13g2_pr/cap_cpara.sym} 2660 270 0 0 {name=PSN
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {sg13g2_pr/cap_cpara.sym} 2780 270 0 0 {name=PV
model=cparasitic
spiceprefix=X
C=10f
m=1}
C {lab_pin.sym} 495 -360 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 905 -360 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} 700 -130 0 0 {name=l3 lab=gcc}
C {lab_wire.sym} 700 15 0 0 {name=l4 lab=s1}
C {lab_wire.sym} 700 105 0 0 {name=l5 lab=s2}
C {lab_wire.sym} 700 195 0 0 {name=l6 lab=s3}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 1295 -360 0 0 {name=l8 lab=sensep}
C {lab_pin.sym} 1295 -256 0 0 {name=l9 lab=vsrc}
C {lab_pin.sym} 1420 -310 0 1 {name=l10 lab=gcc}
C {lab_pin.sym} 1420 -210 0 1 {name=l11 lab=vbpc}
C {lab_wire.sym} 1380 -260 0 1 {name=l12 lab=dp}
C {lab_wire.sym} 1540 -110 0 0 {name=l13 lab=vcmfb}
C {lab_wire.sym} 1700 15 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 2105 -360 0 1 {name=l15 lab=sensen}
C {lab_pin.sym} 2105 -256 0 1 {name=l16 lab=vsrc}
C {lab_pin.sym} 1980 -310 0 0 {name=l17 lab=gcc}
C {lab_pin.sym} 1980 -210 0 0 {name=l18 lab=vbpc}
C {lab_wire.sym} 2020 -260 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 2300 200 0 0 {name=l20 lab=vcmfb}
C {lab_pin.sym} 2420 200 0 0 {name=l21 lab=gcc}
C {lab_pin.sym} 2540 200 0 0 {name=l22 lab=sensep}
C {lab_pin.sym} 2660 200 0 0 {name=l23 lab=sensen}
C {lab_pin.sym} 2780 200 0 0 {name=l24 lab=vcm}
