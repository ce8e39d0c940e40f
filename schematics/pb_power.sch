v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Channel power switches and clamps} 0 -920 0 0 0.6 0.6 {}
T {en and en_bias switch the channel's foot switch in at once through early. Once the shared bias is valid, enable_b, enable and release open the headers, the clamps and the vcmfb seed.} 0 -860 0 0 0.3 0.3 {}
T {early enable, en and en_bias} 380 -770 0 0 0.3 0.3 {}
T {foot switch} 990 -770 0 0 0.3 0.3 {}
T {internal enable} 1380 -770 0 0 0.3 0.3 {}
T {enable buffers} 2030 -770 0 0 0.3 0.3 {}
T {headers} 2860 -770 0 0 0.3 0.3 {}
T {clamps to vdd, clamps to vssf, vcmfb seed} 3300 -770 0 0 0.3 0.3 {}
T {output clamps to vcm} 4080 -770 0 0 0.3 0.3 {}
T {MEA1 holds early_b low
during a slow vdd ramp.
MEA2 L = 0.2 um cuts
its leakage 3x.} 510 -450 0 0 0.2 0.2 {}
T {NAND with en_bias. Only
a full power-down opens
the foot switch, else the
clamps' leakage returns
through it. MEA3 and MEA4
as MEA1 and MEA2.} 510 -360 0 0 0.2 0.2 {}
T {Drive the foot
switch gate} 910 -450 0 0 0.2 0.2 {}
T {Channel foot switch,
1.1 uA, 3 mV at
slow_cold. Wider buys
little bandwidth for
more off leakage.} 1000 470 0 0 0.2 0.2 {}
T {Internal enable from
bias valid and the
channel's en} 1540 -460 0 0 0.2 0.2 {}
T {96 fF, header gate
follows vdd during
a ramp} 1780 -300 0 0 0.2 0.2 {}
T {MIB1 minimum L leaks
least. MIB2 L = 0.2 um
cuts its leakage.} 2040 -200 0 0 0.2 0.2 {}
T {96 fF, enable starts
low during a vdd ramp} 2165 300 0 0 0.2 0.2 {}
T {MIC1 has its own
driver, keeping vcm
leakage off enable.
MIC2 drives the output
clamp gates.} 2580 -250 0 0 0.2 0.2 {}
T {Header, 0.75 uA, under
10 mV at slow_cold} 2770 -470 0 0 0.2 0.2 {}
T {Output header, 0.4 uA,
1 mV at slow_cold. Opens
the output sources in
standby.} 3020 -470 0 0 0.2 0.2 {}
T {Holds gca at vdd
until enable} 3260 -490 0 0 0.2 0.2 {}
T {Holds gcb at vdd
until enable} 3460 -490 0 0 0.2 0.2 {}
T {Holds gcc at vdd
until enable} 3660 -490 0 0 0.2 0.2 {}
T {Copy of the vbp diode fed
from early. 40 nA into the
CMFB diode sets vcmfb at its
balance until enable, dark
while en is low.} 3820 -140 0 0 0.2 0.2 {}
T {Opens at enable, when
the CMFB sense pair
takes over} 3820 -10 0 0 0.2 0.2 {}
T {Holds vcmfb at vssf while
en is low, so the steered
loads stay off. On vssf, not
vss, so that no load or sink
conducts in standby.} 3820 150 0 0 0.2 0.2 {}
T {Holds x at vssf
until enable, so the
driver is off} 3260 400 0 0 0.2 0.2 {}
T {Holds y at vssf
until enable, so the
driver is off} 3460 400 0 0 0.2 0.2 {}
T {Gate at 0 V, holds
200 nA within 8 mV
at slow_cold} 4160 -490 0 0 0.2 0.2 {}
T {Gate at 0 V, holds
200 nA within 8 mV
at slow_cold} 4360 -490 0 0 0.2 0.2 {}
N 150 -700 4450 -700 {}
N 150 620 1070 620 {}
N 150 720 4450 720 {}
N 420 -630 420 -645 {}
N 420 -645 420 -700 {}
N 420 -600 425 -600 {}
N 425 -600 425 -645 {}
N 425 -645 420 -645 {}
N 420 -570 420 -530 {}
N 420 -530 420 -490 {}
N 380 -600 380 -530 {}
N 380 -530 380 -460 {}
N 320 -530 380 -530 {}
N 420 -530 500 -530 {}
N 500 -530 780 -530 {}
N 820 -630 820 -645 {}
N 820 -645 820 -700 {}
N 820 -600 825 -600 {}
N 825 -600 825 -645 {}
N 825 -645 820 -645 {}
N 820 -570 820 -530 {}
N 820 -530 820 -490 {}
N 820 -430 820 -415 {}
N 820 -415 820 720 {}
N 820 -460 825 -460 {}
N 825 -460 825 -415 {}
N 825 -415 820 -415 {}
N 780 -600 780 -530 {}
N 780 -530 780 -460 {}
N 820 -530 880 -530 {}
N 1070 640 1070 620 {}
N 1070 700 1070 710 {}
N 1070 710 1070 720 {}
N 1070 670 1075 670 {}
N 1075 670 1075 710 {}
N 1075 710 1070 710 {}
N 1420 -630 1420 -645 {}
N 1420 -645 1420 -700 {}
N 1420 -600 1425 -600 {}
N 1425 -600 1425 -645 {}
N 1425 -645 1420 -645 {}
N 1620 -630 1620 -645 {}
N 1620 -645 1620 -700 {}
N 1620 -600 1625 -600 {}
N 1625 -600 1625 -645 {}
N 1625 -645 1620 -645 {}
N 1420 -570 1420 -520 {}
N 1420 -520 1520 -520 {}
N 1620 -570 1620 -520 {}
N 1620 -520 1520 -520 {}
N 1520 -520 1520 60 {}
N 1520 60 1520 100 {}
N 1520 160 1520 180 {}
N 1520 180 1520 200 {}
N 1520 260 1520 275 {}
N 1520 275 1520 720 {}
N 1520 130 1525 130 {}
N 1525 130 1525 230 {}
N 1525 230 1525 275 {}
N 1525 275 1520 275 {}
N 1520 230 1525 230 {}
N 1520 60 1760 60 {}
N 1760 60 1980 60 {}
N 1760 60 1760 -120 {}
N 1760 -180 1760 -700 {}
N 2020 -40 2020 -55 {}
N 2020 -55 2020 -700 {}
N 2020 -10 2025 -10 {}
N 2025 -10 2025 -55 {}
N 2025 -55 2020 -55 {}
N 2020 160 2020 175 {}
N 2020 175 2020 720 {}
N 2020 130 2025 130 {}
N 2025 130 2025 175 {}
N 2025 175 2020 175 {}
N 1980 -10 1980 60 {}
N 1980 60 1980 130 {}
N 2020 20 2020 60 {}
N 2020 60 2020 100 {}
N 2020 60 2150 60 {}
N 2150 60 2230 60 {}
N 2150 60 2150 220 {}
N 2150 280 2150 720 {}
N 2560 -40 2560 -55 {}
N 2560 -55 2560 -700 {}
N 2560 -10 2565 -10 {}
N 2565 -10 2565 -55 {}
N 2565 -55 2560 -55 {}
N 2560 160 2560 175 {}
N 2560 175 2560 720 {}
N 2560 130 2565 130 {}
N 2565 130 2565 175 {}
N 2565 175 2560 175 {}
N 2520 -10 2520 60 {}
N 2520 60 2520 130 {}
N 2460 60 2520 60 {}
N 2560 20 2560 60 {}
N 2560 60 2560 100 {}
N 2560 60 2640 60 {}
N 2820 -630 2820 -645 {}
N 2820 -645 2820 -700 {}
N 2820 -600 2825 -600 {}
N 2825 -600 2825 -645 {}
N 2825 -645 2820 -645 {}
N 2820 -570 2820 -520 {}
N 3070 -630 3070 -645 {}
N 3070 -645 3070 -700 {}
N 3070 -600 3075 -600 {}
N 3075 -600 3075 -645 {}
N 3075 -645 3070 -645 {}
N 3070 -570 3070 -520 {}
N 3320 -630 3320 -645 {}
N 3320 -645 3320 -700 {}
N 3320 -600 3325 -600 {}
N 3325 -600 3325 -645 {}
N 3325 -645 3320 -645 {}
N 3320 -570 3320 -520 {}
N 3520 -630 3520 -645 {}
N 3520 -645 3520 -700 {}
N 3520 -600 3525 -600 {}
N 3525 -600 3525 -645 {}
N 3525 -645 3520 -645 {}
N 3520 -570 3520 -520 {}
N 3720 -630 3720 -645 {}
N 3720 -645 3720 -700 {}
N 3720 -600 3725 -600 {}
N 3725 -600 3725 -645 {}
N 3725 -645 3720 -645 {}
N 3720 -570 3720 -520 {}
N 3320 560 3325 560 {}
N 3325 560 3325 605 {}
N 3325 605 3345 605 {}
N 3345 605 3345 720 {}
N 3320 590 3320 630 {}
N 3320 530 3320 480 {}
N 3520 560 3525 560 {}
N 3525 560 3525 605 {}
N 3525 605 3545 605 {}
N 3545 605 3545 720 {}
N 3520 590 3520 630 {}
N 3520 530 3520 480 {}
N 3720 180 3725 180 {}
N 3725 180 3725 225 {}
N 3725 225 3745 225 {}
N 3745 225 3745 720 {}
N 3720 210 3720 250 {}
N 3720 -130 3720 -170 {}
N 3720 -100 3725 -100 {}
N 3720 20 3725 20 {}
N 3725 20 3725 -100 {}
N 3725 -100 3725 -140 {}
N 3720 -70 3720 -40 {}
N 3720 -40 3720 -10 {}
N 3720 50 3720 100 {}
N 3720 100 3720 150 {}
N 3720 100 3800 100 {}
N 4220 -630 4220 -660 {}
N 4220 -600 4225 -600 {}
N 4225 -600 4225 -700 {}
N 4220 -570 4220 -520 {}
N 4420 -630 4420 -660 {}
N 4420 -600 4425 -600 {}
N 4425 -600 4425 -700 {}
N 4420 -570 4420 -520 {}
N 420 -430 420 -400 {}
N 420 -340 420 720 {}
N 420 -460 425 -460 {}
N 425 -460 425 -320 {}
N 425 -320 420 -320 {}
N 420 -370 425 -370 {}
N 580 -570 580 -530 {}
N 580 -630 580 -700 {}
N 580 -600 585 -600 {}
N 585 -600 585 -650 {}
N 585 -650 580 -650 {}
C {iopin.sym} 30 -600 0 0 {name=p1 lab=en}
C {iopin.sym} 30 -640 0 0 {name=p18 lab=en_bias}
C {iopin.sym} 30 -560 0 0 {name=p2 lab=valid}
C {iopin.sym} 30 -520 0 0 {name=p3 lab=vbp}
C {iopin.sym} 30 -480 0 0 {name=p4 lab=vsrc}
C {iopin.sym} 30 -440 0 0 {name=p5 lab=vso}
C {iopin.sym} 150 620 0 1 {name=p6 lab=vssf}
C {iopin.sym} 30 -400 0 0 {name=p7 lab=gca}
C {iopin.sym} 30 -360 0 0 {name=p8 lab=gcb}
C {iopin.sym} 30 -320 0 0 {name=p9 lab=gcc}
C {iopin.sym} 30 -280 0 0 {name=p10 lab=x}
C {iopin.sym} 30 -240 0 0 {name=p11 lab=y}
C {iopin.sym} 30 -200 0 0 {name=p12 lab=vcmfb}
C {iopin.sym} 30 -160 0 0 {name=p13 lab=outp}
C {iopin.sym} 30 -120 0 0 {name=p14 lab=outn}
C {iopin.sym} 30 -80 0 0 {name=p15 lab=vcm}
C {iopin.sym} 150 -700 0 1 {name=p16 lab=vdd}
C {iopin.sym} 150 720 0 1 {name=p17 lab=vss}
C {iopin.sym} 30 -40 0 0 {name=p19 lab=early}
C {iopin.sym} 30 0 0 0 {name=p20 lab=enable}
C {iopin.sym} 30 40 0 0 {name=p21 lab=enable_b}
C {iopin.sym} 30 80 0 0 {name=p22 lab=release}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -460 0 0 {name=MEA1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MEA2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -460 0 0 {name=MEB1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MEB2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 670 0 0 {name=MFT
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 130 0 0 {name=MNA1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 230 0 0 {name=MNA2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MNA3
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MNA4
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 1760 -150 2 0 {name=CENB
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 130 0 0 {name=MIB1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -10 0 0 {name=MIB2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 2150 250 0 0 {name=CEN
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 130 0 0 {name=MIC1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -10 0 0 {name=MIC2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MHD
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -600 0 0 {name=MHO
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MKGCA
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MKGCB
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -600 0 0 {name=MKGCC
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 560 0 0 {name=MKX
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 560 0 0 {name=MKY
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=MKCS
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=2.5u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 20 0 0 {name=MKCW
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 180 0 0 {name=MKCG
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MKOUTP
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -600 0 0 {name=MKOUTN
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 320 -530 0 0 {name=l1 lab=en}
C {lab_wire.sym} 500 -530 0 0 {name=l2 lab=early_b}
C {lab_pin.sym} 880 -530 0 1 {name=l3 lab=early}
C {lab_pin.sym} 1030 670 0 0 {name=l4 lab=early}
C {lab_pin.sym} 1380 -600 0 0 {name=l5 lab=valid}
C {lab_pin.sym} 1580 -600 0 0 {name=l6 lab=early}
C {lab_pin.sym} 1480 130 0 0 {name=l7 lab=valid}
C {lab_pin.sym} 1480 230 0 0 {name=l8 lab=early}
C {lab_wire.sym} 1520 180 0 0 {name=l9 lab=nand1}
C {lab_wire.sym} 1620 60 0 0 {name=l10 lab=enable_b}
C {lab_pin.sym} 2230 60 0 1 {name=l11 lab=enable}
C {lab_pin.sym} 2460 60 0 0 {name=l12 lab=enable_b}
C {lab_pin.sym} 2640 60 0 1 {name=l13 lab=release}
C {lab_pin.sym} 2780 -600 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 2820 -520 0 1 {name=l15 lab=vsrc}
C {lab_pin.sym} 3030 -600 0 0 {name=l16 lab=enable_b}
C {lab_pin.sym} 3070 -520 0 1 {name=l17 lab=vso}
C {lab_pin.sym} 3280 -600 0 0 {name=l18 lab=enable}
C {lab_pin.sym} 3320 -520 0 1 {name=l19 lab=gca}
C {lab_pin.sym} 3480 -600 0 0 {name=l20 lab=enable}
C {lab_pin.sym} 3520 -520 0 1 {name=l21 lab=gcb}
C {lab_pin.sym} 3680 -600 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 3720 -520 0 1 {name=l23 lab=gcc}
C {lab_pin.sym} 3280 560 0 0 {name=l24 lab=enable_b}
C {lab_pin.sym} 3320 480 0 1 {name=l25 lab=x}
C {lab_pin.sym} 3480 560 0 0 {name=l26 lab=enable_b}
C {lab_pin.sym} 3520 480 0 1 {name=l27 lab=y}
C {lab_pin.sym} 3720 -170 0 0 {name=l28 lab=early}
C {lab_pin.sym} 3725 -140 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3680 -100 0 0 {name=l30 lab=vbp}
C {lab_wire.sym} 3720 -40 0 0 {name=l31 lab=vseed}
C {lab_pin.sym} 3680 20 0 0 {name=l32 lab=enable}
C {lab_pin.sym} 3800 100 0 1 {name=l33 lab=vcmfb}
C {lab_pin.sym} 3680 180 0 0 {name=l34 lab=early_b}
C {lab_pin.sym} 4220 -660 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 4180 -600 0 0 {name=l36 lab=release}
C {lab_pin.sym} 4220 -520 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 4420 -660 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 4380 -600 0 0 {name=l39 lab=release}
C {lab_pin.sym} 4420 -520 0 1 {name=l40 lab=outn}
C {lab_pin.sym} 3320 630 0 0 {name=l41 lab=vssf}
C {lab_pin.sym} 3520 630 0 0 {name=l42 lab=vssf}
C {lab_pin.sym} 3720 250 0 0 {name=l43 lab=vssf}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -370 0 0 {name=MEA3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MEA4
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 380 -370 0 0 {name=l44 lab=en_bias}
C {lab_pin.sym} 540 -600 0 0 {name=l45 lab=en_bias}
C {lab_wire.sym} 420 -400 0 1 {name=l46 lab=early_n}
