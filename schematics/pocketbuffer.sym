v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @pinlist pocketbuffer"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ibias dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} 85 -140 0 0 0.25 0.25 {}
T {pocketbuffer} -50 -100 0 0 0.3 0.3 {}
T {inp} -75 -88 0 0 0.2 0.2 {}
T {inn} -75 -48 0 0 0.2 0.2 {}
T {vcm} -75 -8 0 0 0.2 0.2 {}
T {en} -75 32 0 0 0.2 0.2 {}
T {ibias} -75 72 0 0 0.2 0.2 {}
T {outp} 75 -48 0 1 0.2 0.2 {}
T {outn} 75 32 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
