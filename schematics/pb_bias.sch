v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -920 0 0 0.6 0.6 {}
T {Passes vbn from the reference diodes on ibias_int, one pb_reference per channel, mirrors it into vbp and vbpc, and sets vrc with a replica of the output stage.} 0 -860 0 0 0.3 0.3 {}
T {vbn pass} 330 -770 0 0 0.3 0.3 {}
T {vbp} 830 -770 0 0 0.3 0.3 {}
T {vbpc, wide swing} 1220 -770 0 0 0.3 0.3 {}
T {vrc, output stage replica} 1640 -770 0 0 0.3 0.3 {}
T {The NMOS mirror devices are drawn in the 2.5/10 um finger of the sinks and loads,
because their ratio to the reference sets every stage current. The PMOS diodes, the
replicas and the pass copy other devices or set no ratio, so they keep their own sizes.} 0 -830 0 0 0.2 0.2 {}
T {Triode pass, keeps the
vbn fan-out kickback
off the reference diodes} 520 170 0 0 0.2 0.2 {}
T {vbp diode, 40 nA. Two
fingers of the ten in
each output source.} 970 -620 0 0 0.2 0.2 {}
T {Four in series of
2 units, 40 nA} 970 400 0 0 0.2 0.2 {}
T {Top device, two in series
for 20 um length. Strong
inversion sets the 0.15 V
main device Vsd.} 1420 -610 0 0 0.2 0.2 {}
T {Cascode copies. Four in
series give the input
cascode density. MBC4
source sits at the main
device drain level.} 1420 -380 0 0 0.2 0.2 {}
T {Four in series of
1 unit, 20 nA} 1420 400 0 0 0.2 0.2 {}
T {20 nA, one finger of
the vbp diode} 1870 -630 0 0 0.2 0.2 {}
T {Rc replica. Three in
series keep it saturated
at fast_hot. MRC3 source
sits at the driver Vgs.} 1870 -470 0 0 0.2 0.2 {}
T {Driver replica, ten in
series, 20 nA at the
driver density. Keeps the
output driver's 3/10 um} 1870 -150 0 0 0.2 0.2 {}
N 150 -700 1850 -700 {}
N 150 740 1850 740 {}
N 150 800 1775 800 {}
N 420 170 420 100 {}
N 380 200 340 200 {}
N 420 230 420 300 {}
N 320 300 420 300 {}
N 420 200 425 200 {}
N 425 200 425 800 {}
N 870 -630 870 -700 {}
N 870 -570 870 -540 {}
N 830 -600 830 -540 {}
N 830 -540 870 -540 {}
N 870 -600 875 -600 {}
N 875 -600 875 -700 {}
N 870 -540 870 0 {}
N 870 0 870 330 {}
N 870 0 930 0 {}
N 830 360 830 450 {}
N 830 450 830 540 {}
N 830 540 830 630 {}
N 870 390 870 405 {}
N 870 405 870 420 {}
N 870 480 870 495 {}
N 870 495 870 510 {}
N 870 570 870 585 {}
N 870 585 870 600 {}
N 870 660 870 740 {}
N 870 360 875 360 {}
N 870 450 875 450 {}
N 870 540 875 540 {}
N 870 630 875 630 {}
N 875 360 875 450 {}
N 875 450 875 540 {}
N 875 540 875 630 {}
N 875 630 875 800 {}
N 1320 -630 1320 -700 {}
N 1320 -570 1320 -555 {}
N 1320 -555 1320 -540 {}
N 1320 -480 1320 -465 {}
N 1320 -465 1320 -450 {}
N 1320 -390 1320 -375 {}
N 1320 -375 1320 -360 {}
N 1320 -300 1320 -285 {}
N 1320 -285 1320 -270 {}
N 1320 -210 1320 -195 {}
N 1320 -195 1320 -180 {}
N 1320 -120 1320 -90 {}
N 1320 -90 1320 100 {}
N 1320 100 1320 330 {}
N 1320 100 1380 100 {}
N 1280 -600 1280 -510 {}
N 1280 -510 1280 -420 {}
N 1280 -420 1280 -330 {}
N 1280 -330 1280 -240 {}
N 1280 -240 1280 -150 {}
N 1280 -150 1280 -90 {}
N 1280 -90 1320 -90 {}
N 1320 -600 1325 -600 {}
N 1320 -510 1325 -510 {}
N 1320 -420 1325 -420 {}
N 1320 -330 1325 -330 {}
N 1320 -240 1325 -240 {}
N 1320 -150 1325 -150 {}
N 1325 -150 1325 -240 {}
N 1325 -240 1325 -330 {}
N 1325 -330 1325 -420 {}
N 1325 -420 1325 -510 {}
N 1325 -510 1325 -600 {}
N 1325 -600 1325 -700 {}
N 1280 360 1280 450 {}
N 1280 450 1280 540 {}
N 1280 540 1280 630 {}
N 1320 390 1320 405 {}
N 1320 405 1320 420 {}
N 1320 480 1320 495 {}
N 1320 495 1320 510 {}
N 1320 570 1320 585 {}
N 1320 585 1320 600 {}
N 1320 660 1320 740 {}
N 1320 360 1325 360 {}
N 1320 450 1325 450 {}
N 1320 540 1325 540 {}
N 1320 630 1325 630 {}
N 1325 360 1325 450 {}
N 1325 450 1325 540 {}
N 1325 540 1325 630 {}
N 1325 630 1325 800 {}
N 1770 -630 1770 -700 {}
N 1770 -600 1775 -600 {}
N 1775 -600 1775 -700 {}
N 1770 -570 1770 -555 {}
N 1770 -555 1770 -540 {}
N 1770 -540 1770 -510 {}
N 1770 -555 1840 -555 {}
N 1730 -540 1770 -540 {}
N 1730 -540 1730 -480 {}
N 1730 -480 1730 -390 {}
N 1730 -390 1730 -300 {}
N 1770 -450 1770 -435 {}
N 1770 -435 1770 -420 {}
N 1770 -360 1770 -345 {}
N 1770 -345 1770 -330 {}
N 1770 -270 1770 -255 {}
N 1770 -255 1770 -240 {}
N 1770 -240 1770 -210 {}
N 1730 -240 1770 -240 {}
N 1730 -240 1730 -180 {}
N 1730 -180 1730 -90 {}
N 1730 -90 1730 0 {}
N 1730 0 1730 90 {}
N 1730 90 1730 180 {}
N 1730 180 1730 270 {}
N 1730 270 1730 360 {}
N 1730 360 1730 450 {}
N 1730 450 1730 540 {}
N 1730 540 1730 630 {}
N 1770 -150 1770 -135 {}
N 1770 -135 1770 -120 {}
N 1770 -60 1770 -45 {}
N 1770 -45 1770 -30 {}
N 1770 30 1770 45 {}
N 1770 45 1770 60 {}
N 1770 120 1770 135 {}
N 1770 135 1770 150 {}
N 1770 210 1770 225 {}
N 1770 225 1770 240 {}
N 1770 300 1770 315 {}
N 1770 315 1770 330 {}
N 1770 390 1770 405 {}
N 1770 405 1770 420 {}
N 1770 480 1770 495 {}
N 1770 495 1770 510 {}
N 1770 570 1770 585 {}
N 1770 585 1770 600 {}
N 1770 660 1770 740 {}
N 1770 -480 1775 -480 {}
N 1770 -390 1775 -390 {}
N 1770 -300 1775 -300 {}
N 1770 -180 1775 -180 {}
N 1770 -90 1775 -90 {}
N 1770 0 1775 0 {}
N 1770 90 1775 90 {}
N 1770 180 1775 180 {}
N 1770 270 1775 270 {}
N 1770 360 1775 360 {}
N 1770 450 1775 450 {}
N 1770 540 1775 540 {}
N 1770 630 1775 630 {}
N 1775 -480 1775 -390 {}
N 1775 -390 1775 -300 {}
N 1775 -300 1775 -180 {}
N 1775 -180 1775 -90 {}
N 1775 -90 1775 0 {}
N 1775 0 1775 90 {}
N 1775 90 1775 180 {}
N 1775 180 1775 270 {}
N 1775 270 1775 360 {}
N 1775 360 1775 450 {}
N 1775 450 1775 540 {}
N 1775 540 1775 630 {}
N 1775 630 1775 800 {}
C {iopin.sym} 30 -500 0 0 {name=p1 lab=ibias_int}
C {iopin.sym} 30 -460 0 0 {name=p2 lab=vbn}
C {iopin.sym} 30 -420 0 0 {name=p3 lab=vbp}
C {iopin.sym} 30 -380 0 0 {name=p4 lab=vbpc}
C {iopin.sym} 30 -340 0 0 {name=p5 lab=vrc}
C {iopin.sym} 150 -700 0 1 {name=p6 lab=vdd}
C {iopin.sym} 150 740 0 1 {name=p7 lab=vssf}
C {iopin.sym} 150 800 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MF
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -600 0 0 {name=MP
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=2.5u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 360 0 0 {name=MPN1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 450 0 0 {name=MPN2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 540 0 0 {name=MPN3
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 630 0 0 {name=MPN4
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=10u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -510 0 0 {name=MBT1
model=sg13_lv_pmos
spiceprefix=X
w=0.25u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MBT2
model=sg13_lv_pmos
spiceprefix=X
w=0.25u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MBC1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=MBC2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -330 0 0 {name=MBC3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=MBC4
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MBN1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MBN2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=MBN3
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 630 0 0 {name=MBN4
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MRS
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=2.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -480 0 0 {name=MRC1
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -390 0 0 {name=MRC2
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -300 0 0 {name=MRC3
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -180 0 0 {name=MD1
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -90 0 0 {name=MD2
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MD3
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 90 0 0 {name=MD4
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 180 0 0 {name=MD5
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 270 0 0 {name=MD6
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 360 0 0 {name=MD7
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 450 0 0 {name=MD8
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 540 0 0 {name=MD9
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 630 0 0 {name=MD10
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=10u
ng=1
m=1}
C {lab_pin.sym} 420 100 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} 340 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l3 lab=ibias_int}
C {lab_pin.sym} 930 0 0 1 {name=l4 lab=vbp}
C {lab_pin.sym} 830 360 0 0 {name=l5 lab=vbn}
C {lab_wire.sym} 870 405 0 0 {name=l6 lab=pn1}
C {lab_wire.sym} 870 495 0 0 {name=l7 lab=pn2}
C {lab_wire.sym} 870 585 0 0 {name=l8 lab=pn3}
C {lab_wire.sym} 1320 -555 0 0 {name=l9 lab=bt1}
C {lab_wire.sym} 1320 -465 0 0 {name=l10 lab=bt}
C {lab_wire.sym} 1320 -375 0 0 {name=l11 lab=bc3}
C {lab_wire.sym} 1320 -285 0 0 {name=l12 lab=bc2}
C {lab_wire.sym} 1320 -195 0 0 {name=l13 lab=bc1}
C {lab_pin.sym} 1380 100 0 1 {name=l14 lab=vbpc}
C {lab_pin.sym} 1280 360 0 0 {name=l15 lab=vbn}
C {lab_wire.sym} 1320 405 0 0 {name=l16 lab=bn1}
C {lab_wire.sym} 1320 495 0 0 {name=l17 lab=bn2}
C {lab_wire.sym} 1320 585 0 0 {name=l18 lab=bn3}
C {lab_pin.sym} 1730 -600 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1840 -555 0 1 {name=l20 lab=vrc}
C {lab_wire.sym} 1770 -435 0 0 {name=l21 lab=rc1}
C {lab_wire.sym} 1770 -345 0 0 {name=l22 lab=rc2}
C {lab_wire.sym} 1770 -255 0 0 {name=l23 lab=xr}
C {lab_wire.sym} 1770 -135 0 0 {name=l24 lab=d1}
C {lab_wire.sym} 1770 -45 0 0 {name=l25 lab=d2}
C {lab_wire.sym} 1770 45 0 0 {name=l26 lab=d3}
C {lab_wire.sym} 1770 135 0 0 {name=l27 lab=d4}
C {lab_wire.sym} 1770 225 0 0 {name=l28 lab=d5}
C {lab_wire.sym} 1770 315 0 0 {name=l29 lab=d6}
C {lab_wire.sym} 1770 405 0 0 {name=l30 lab=d7}
C {lab_wire.sym} 1770 495 0 0 {name=l31 lab=d8}
C {lab_wire.sym} 1770 585 0 0 {name=l32 lab=d9}
