v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bulk-driven CMFB cell} 0 -640 0 0 0.6 0.6 {}
T {MP and MN sense outp and outn on their bulks, the replicas hold gcc at vcm, and both halves feed vcmfb. The replicas' sink and the vcmfb diode are drawn in pb_input's NMOS array, beside the sinks and steered loads they match. 20 nA per device.} 0 -580 0 0 0.3 0.3 {}
T {replicas at vcm} 540 -480 0 0 0.3 0.3 {}
T {sense pair and cascodes} 1530 -480 0 0 0.3 0.3 {}
T {Replica of MP,
bulk at vcm} 550 -185 0 0 0.2 0.2 {}
T {Replica of MN,
bulk at vcm} 720 -185 0 0 0.2 0.2 {}
T {100 um2 for offset,
20 nA in deep weak
inversion} 1060 -335 0 0 0.2 0.2 {}
T {Cascode, same density
as the input cascodes} 1060 -235 0 0 0.2 0.2 {}
T {100 um2 for offset,
20 nA in deep weak
inversion} 2120 -335 0 0 0.2 0.2 {}
T {Cascode, same density
as the input cascodes} 2120 -235 0 0 0.2 0.2 {}
N 150 -420 2200 -420 {}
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
N 2020 -340 2020 -420 {}
N 2020 -310 2025 -310 {}
N 2025 -310 2025 -360 {}
N 2025 -360 2105 -360 {}
N 2020 -280 2020 -260 {}
N 2020 -260 2020 -240 {}
N 2020 -210 2025 -210 {}
N 2025 -210 2025 -256 {}
N 2025 -256 2105 -256 {}
C {iopin.sym} 30 -300 0 0 {name=p1 lab=sensep}
C {iopin.sym} 30 -260 0 0 {name=p2 lab=sensen}
C {iopin.sym} 30 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} 30 -180 0 0 {name=p4 lab=vcmfb}
C {iopin.sym} 30 -140 0 0 {name=p5 lab=gcc}
C {iopin.sym} 30 -60 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 150 -420 0 1 {name=p8 lab=vsrc}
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
C {lab_pin.sym} 495 -360 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 905 -360 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} 700 -130 0 0 {name=l3 lab=gcc}
C {lab_pin.sym} 1295 -360 0 0 {name=l8 lab=sensep}
C {lab_pin.sym} 1295 -256 0 0 {name=l9 lab=vsrc}
C {lab_pin.sym} 1420 -310 0 1 {name=l10 lab=gcc}
C {lab_pin.sym} 1420 -210 0 1 {name=l11 lab=vbpc}
C {lab_wire.sym} 1380 -260 0 1 {name=l12 lab=dp}
C {lab_wire.sym} 1540 -110 0 0 {name=l13 lab=vcmfb}
C {lab_pin.sym} 2105 -360 0 1 {name=l15 lab=sensen}
C {lab_pin.sym} 2105 -256 0 1 {name=l16 lab=vsrc}
C {lab_pin.sym} 1980 -310 0 0 {name=l17 lab=gcc}
C {lab_pin.sym} 1980 -210 0 0 {name=l18 lab=vbpc}
C {lab_wire.sym} 2020 -260 0 0 {name=l19 lab=dn}
