v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Shared bias control} 0 -920 0 0 0.6 0.6 {}
T {en_bias switches the bias in at once through early_b and early. Once the detector sees vbn valid, it raises valid, and each channel's own enable then opens that channel.} 0 -860 0 0 0.3 0.3 {}
T {early enable buffer} 380 -770 0 0 0.3 0.3 {}
T {bias switch, vbn clamp, foot switch} 1150 -770 0 0 0.3 0.3 {}
T {bias-valid detector} 1900 -770 0 0 0.3 0.3 {}
T {valid buffer} 2980 -770 0 0 0.3 0.3 {}
T {clamps of the shared rails} 3370 -770 0 0 0.3 0.3 {}
T {MEA1 holds early_b low
during a slow vdd ramp.
MEA2 L = 0.2 um cuts
its leakage 3x.} 510 -450 0 0 0.2 0.2 {}
T {Drive the foot
switch gate} 910 -450 0 0 0.2 0.2 {}
T {ibias 0.37 V at slow_cold,
0.6 nA off at fast_hot} 1360 -330 0 0 0.2 0.2 {}
T {Discharges 7 pF
within a few us} 1160 400 0 0 0.2 0.2 {}
T {Bias foot switch,
0.25 uA for four
channels, under 2 mV
at slow_cold} 1420 500 0 0 0.2 0.2 {}
T {Enables the pull-up,
small gate load
on early_b} 1560 -690 0 0 0.2 0.2 {}
T {Pull-up, 14 in series
with gates at vss,
about 4 nA at tt} 1560 -480 0 0 0.2 0.2 {}
T {Detector unit, four in
series, a copy of one
NMOS unit. Foot on vssb
like the bias branches.} 1860 280 0 0 0.2 0.2 {}
T {Holds sense at
not-valid while
en_bias is low} 2470 -600 0 0 0.2 0.2 {}
T {54 fF, sense tracks
vdd during power-up} 2720 -250 0 0 0.2 0.2 {}
T {MVA1 holds valid low
during a slow vdd ramp.
MVA2 L = 0.2 um cuts
its leakage.} 3045 -175 0 0 0.2 0.2 {}
T {96 fF, valid starts
low during a vdd ramp} 3135 300 0 0 0.2 0.2 {}
T {Fed from early. Holds
Rc on while the bias
settles, released at
bias valid.} 3360 -490 0 0 0.2 0.2 {}
T {Holds vbp at vdd while
en_bias is low. Released
on early so that vbp
settles before a
channel wakes.} 3560 -490 0 0 0.2 0.2 {}
N 150 -700 3700 -700 {}
N 150 620 2120 620 {}
N 150 720 3150 720 {}
N 420 -630 420 -645 {}
N 420 -645 420 -700 {}
N 420 -600 425 -600 {}
N 425 -600 425 -645 {}
N 425 -645 420 -645 {}
N 420 -570 420 -530 {}
N 420 -530 420 -490 {}
N 420 -430 420 -415 {}
N 420 -415 420 720 {}
N 420 -460 425 -460 {}
N 425 -460 425 -415 {}
N 425 -415 420 -415 {}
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
N 1270 -330 1270 -380 {}
N 1270 -270 1270 -220 {}
N 1270 -300 1275 -300 {}
N 1275 -300 1275 -700 {}
N 1270 530 1270 480 {}
N 1270 590 1270 605 {}
N 1270 605 1270 720 {}
N 1270 560 1275 560 {}
N 1275 560 1275 605 {}
N 1275 605 1270 605 {}
N 1470 640 1470 620 {}
N 1470 700 1470 710 {}
N 1470 710 1470 720 {}
N 1470 670 1475 670 {}
N 1475 670 1475 710 {}
N 1475 710 1470 710 {}
N 1820 -630 1820 -645 {}
N 1820 -645 1820 -700 {}
N 1820 -600 1825 -600 {}
N 1825 -600 1825 -645 {}
N 1825 -645 1820 -645 {}
N 1820 -570 1820 -560 {}
N 1820 -560 1820 -550 {}
N 1820 -490 1820 -480 {}
N 1820 -480 1820 -470 {}
N 1820 -410 1820 -400 {}
N 1820 -400 1820 -390 {}
N 1820 -330 1820 -320 {}
N 1820 -320 1820 -310 {}
N 1820 -250 1820 -240 {}
N 1820 -240 1820 -230 {}
N 1820 -170 1820 -160 {}
N 1820 -160 1820 -150 {}
N 1820 -90 1820 -80 {}
N 1820 -80 1820 -70 {}
N 1780 -520 1780 -440 {}
N 1780 -440 1780 -360 {}
N 1780 -360 1780 -280 {}
N 1780 -280 1780 -200 {}
N 1780 -200 1780 -120 {}
N 1780 -120 1780 -40 {}
N 1780 -40 1780 20 {}
N 1820 -520 1825 -520 {}
N 1820 -440 1825 -440 {}
N 1820 -360 1825 -360 {}
N 1820 -280 1825 -280 {}
N 1820 -200 1825 -200 {}
N 1820 -120 1825 -120 {}
N 1820 -40 1825 -40 {}
N 1825 -40 1825 -120 {}
N 1825 -120 1825 -200 {}
N 1825 -200 1825 -280 {}
N 1825 -280 1825 -360 {}
N 1825 -360 1825 -440 {}
N 1825 -440 1825 -520 {}
N 1825 -520 1825 -600 {}
N 1820 -10 1820 30 {}
N 1820 30 1910 30 {}
N 1910 30 2000 30 {}
N 2000 30 2000 -580 {}
N 2000 -580 2120 -580 {}
N 2120 -580 2120 -550 {}
N 2120 -490 2120 -480 {}
N 2120 -480 2120 -470 {}
N 2120 -410 2120 -400 {}
N 2120 -400 2120 -390 {}
N 2120 -330 2120 -320 {}
N 2120 -320 2120 -310 {}
N 2120 -250 2120 -240 {}
N 2120 -240 2120 -230 {}
N 2120 -170 2120 -160 {}
N 2120 -160 2120 -150 {}
N 2120 -90 2120 -80 {}
N 2120 -80 2120 -70 {}
N 2080 -520 2080 -440 {}
N 2080 -440 2080 -360 {}
N 2080 -360 2080 -280 {}
N 2080 -280 2080 -200 {}
N 2080 -200 2080 -120 {}
N 2080 -120 2080 -40 {}
N 2080 -40 2080 20 {}
N 2120 -520 2125 -520 {}
N 2120 -440 2125 -440 {}
N 2120 -360 2125 -360 {}
N 2120 -280 2125 -280 {}
N 2120 -200 2125 -200 {}
N 2120 -120 2125 -120 {}
N 2120 -40 2125 -40 {}
N 2125 -40 2125 -120 {}
N 2125 -120 2125 -200 {}
N 2125 -200 2125 -280 {}
N 2125 -280 2125 -360 {}
N 2125 -360 2125 -440 {}
N 2125 -440 2125 -520 {}
N 2125 -520 2125 -700 {}
N 2120 -10 2120 60 {}
N 2120 60 2120 210 {}
N 2120 60 2270 60 {}
N 2270 60 2370 60 {}
N 2370 60 2700 60 {}
N 2700 60 2980 60 {}
N 2120 270 2120 280 {}
N 2120 280 2120 290 {}
N 2120 350 2120 360 {}
N 2120 360 2120 370 {}
N 2120 430 2120 440 {}
N 2120 440 2120 450 {}
N 2120 510 2120 620 {}
N 2080 240 2080 320 {}
N 2080 320 2080 400 {}
N 2080 400 2080 480 {}
N 2120 240 2125 240 {}
N 2120 320 2125 320 {}
N 2120 400 2125 400 {}
N 2120 480 2125 480 {}
N 2125 240 2125 320 {}
N 2125 320 2125 400 {}
N 2125 400 2125 480 {}
N 2125 480 2125 720 {}
N 2370 -630 2370 -645 {}
N 2370 -645 2370 -700 {}
N 2370 -600 2375 -600 {}
N 2375 -600 2375 -645 {}
N 2375 -645 2370 -645 {}
N 2370 -570 2370 60 {}
N 2700 -330 2700 -700 {}
N 2700 -270 2700 60 {}
N 3020 -40 3020 -55 {}
N 3020 -55 3020 -700 {}
N 3020 -10 3025 -10 {}
N 3025 -10 3025 -55 {}
N 3025 -55 3020 -55 {}
N 3020 20 3020 60 {}
N 3020 60 3020 100 {}
N 3020 160 3020 175 {}
N 3020 175 3020 720 {}
N 3020 130 3025 130 {}
N 3025 130 3025 175 {}
N 3025 175 3020 175 {}
N 2980 -10 2980 60 {}
N 2980 60 2980 130 {}
N 3020 60 3120 60 {}
N 3120 60 3200 60 {}
N 3120 60 3120 220 {}
N 3120 280 3120 720 {}
N 3420 -630 3420 -660 {}
N 3420 -600 3425 -600 {}
N 3425 -600 3425 -700 {}
N 3420 -570 3420 -520 {}
N 3620 -630 3620 -645 {}
N 3620 -645 3620 -700 {}
N 3620 -600 3625 -600 {}
N 3625 -600 3625 -645 {}
N 3625 -645 3620 -645 {}
N 3620 -570 3620 -520 {}
C {iopin.sym} 30 -600 0 0 {name=p1 lab=en_bias}
C {iopin.sym} 30 -560 0 0 {name=p2 lab=ibias}
C {iopin.sym} 30 -520 0 0 {name=p3 lab=ibias_int}
C {iopin.sym} 30 -480 0 0 {name=p4 lab=vbn}
C {iopin.sym} 30 -440 0 0 {name=p5 lab=vbp}
C {iopin.sym} 30 -400 0 0 {name=p6 lab=vrc}
C {iopin.sym} 30 -360 0 0 {name=p7 lab=valid}
C {iopin.sym} 150 620 0 1 {name=p8 lab=vssb}
C {iopin.sym} 150 -700 0 1 {name=p9 lab=vdd}
C {iopin.sym} 150 720 0 1 {name=p10 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MSW
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 560 0 0 {name=MCN
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 670 0 0 {name=MFT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MDU1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MDU2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MDU3
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MDU4
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MDS
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -520 0 0 {name=MDP1
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=MDP2
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MDP3
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 0 {name=MDP4
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MDP5
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=MDP6
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -40 0 0 {name=MDP7
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=MDP8
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=MDP9
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MDP10
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -280 0 0 {name=MDP11
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MDP12
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=MDP13
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -40 0 0 {name=MDP14
model=sg13_lv_pmos
spiceprefix=X
w=0.15u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -600 0 0 {name=MDR
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 2 0 {name=CDC
model=cap_cmim
spiceprefix=X
w=6u
l=6u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 130 0 0 {name=MVA1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -10 0 0 {name=MVA2
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 3120 250 0 0 {name=CVA
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=MKVRC
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MKVBP
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.2u
ng=1
m=1}
C {lab_pin.sym} 320 -530 0 0 {name=l1 lab=en_bias}
C {lab_wire.sym} 500 -530 0 0 {name=l2 lab=early_b}
C {lab_pin.sym} 880 -530 0 1 {name=l3 lab=early}
C {lab_pin.sym} 1270 -380 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 1270 -220 0 1 {name=l5 lab=ibias_int}
C {lab_pin.sym} 1230 -300 0 0 {name=l6 lab=early_b}
C {lab_pin.sym} 1270 480 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 1230 560 0 0 {name=l8 lab=early_b}
C {lab_pin.sym} 1430 670 0 0 {name=l9 lab=early}
C {lab_pin.sym} 1780 -600 0 0 {name=l10 lab=early_b}
C {lab_wire.sym} 1820 -560 0 0 {name=l11 lab=pull0}
C {lab_wire.sym} 1820 -480 0 0 {name=l12 lab=pull1}
C {lab_wire.sym} 1820 -400 0 0 {name=l13 lab=pull2}
C {lab_wire.sym} 1820 -320 0 0 {name=l14 lab=pull3}
C {lab_wire.sym} 1820 -240 0 0 {name=l15 lab=pull4}
C {lab_wire.sym} 1820 -160 0 0 {name=l16 lab=pull5}
C {lab_wire.sym} 1820 -80 0 0 {name=l17 lab=pull6}
C {lab_pin.sym} 1780 20 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 1910 30 0 0 {name=l19 lab=pull7}
C {lab_wire.sym} 2120 -480 0 0 {name=l20 lab=pull8}
C {lab_wire.sym} 2120 -400 0 0 {name=l21 lab=pull9}
C {lab_wire.sym} 2120 -320 0 0 {name=l22 lab=pull10}
C {lab_wire.sym} 2120 -240 0 0 {name=l23 lab=pull11}
C {lab_wire.sym} 2120 -160 0 0 {name=l24 lab=pull12}
C {lab_wire.sym} 2120 -80 0 0 {name=l25 lab=pull13}
C {lab_pin.sym} 2080 20 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 2270 60 0 0 {name=l27 lab=sense}
C {lab_wire.sym} 2120 280 0 0 {name=l28 lab=unit1}
C {lab_wire.sym} 2120 360 0 0 {name=l29 lab=unit2}
C {lab_wire.sym} 2120 440 0 0 {name=l30 lab=unit3}
C {lab_pin.sym} 2080 240 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 2330 -600 0 0 {name=l32 lab=early}
C {lab_pin.sym} 3200 60 0 1 {name=l33 lab=valid}
C {lab_pin.sym} 3380 -600 0 0 {name=l34 lab=valid}
C {lab_pin.sym} 3420 -660 0 0 {name=l35 lab=early}
C {lab_pin.sym} 3420 -520 0 1 {name=l36 lab=vrc}
C {lab_pin.sym} 3580 -600 0 0 {name=l37 lab=early}
C {lab_pin.sym} 3620 -520 0 1 {name=l38 lab=vbp}
