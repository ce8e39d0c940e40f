v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pocketbuffer example testbench} 100 -400 0 0 0.6 0.6 {}
T {Differential AC through 1 MOhm per input into 10 pF per output, at tt and 0.6 V.
Netlist it with make build/pocketbuffer_tb.spice and run ngspice from the project root,
because pb_fdda includes the drawn wells by a path relative to the root.} 100 -340 0 0 0.3 0.3 {}
T {40 nA bias} 480 135 0 0 0.25 0.25 {}
N 200 70 200 30 {}
N 200 -30 200 -80 {}
N 200 -80 450 -80 {}
N 450 -80 500 -80 {}
N 200 130 200 160 {}
N 320 90 320 50 {}
N 320 -10 320 -40 {}
N 320 -40 450 -40 {}
N 450 -40 500 -40 {}
N 320 150 320 180 {}
N 420 270 420 0 {}
N 420 0 470 0 {}
N 470 0 500 0 {}
N 420 330 420 360 {}
N 500 40 460 40 {}
N 460 120 460 80 {}
N 460 80 480 80 {}
N 480 80 500 80 {}
N 460 180 460 210 {}
N 600 -140 600 -180 {}
N 600 140 600 180 {}
N 800 -230 800 -260 {}
N 800 -170 800 -140 {}
N 700 -40 800 -40 {}
N 800 -40 880 -40 {}
N 880 -40 880 -10 {}
N 880 50 880 80 {}
N 700 40 730 40 {}
N 730 40 760 40 {}
N 760 40 760 70 {}
N 760 130 760 160 {}
C {schematics/pocketbuffer.sym} 600 0 0 0 {name=x1}
C {vsource.sym} 200 100 0 0 {name=VINP value="dc 0.4 ac 0.5"}
C {res.sym} 200 0 0 0 {name=RINP
value=1meg
m=1}
C {gnd.sym} 200 160 0 0 {name=l1 lab=GND}
C {vsource.sym} 320 120 0 0 {name=VINN value="dc 0.4 ac 0.5 180"}
C {res.sym} 320 20 0 0 {name=RINN
value=1meg
m=1}
C {gnd.sym} 320 180 0 0 {name=l2 lab=GND}
C {vsource.sym} 420 300 0 0 {name=VCM value=0.4}
C {gnd.sym} 420 360 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 460 40 0 0 {name=l4 lab=vdd}
C {isource.sym} 460 150 2 0 {name=IBIAS value=40n}
C {lab_pin.sym} 460 210 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -180 0 0 {name=l6 lab=vdd}
C {gnd.sym} 600 180 0 0 {name=l7 lab=GND}
C {vsource.sym} 800 -200 0 0 {name=VDD value=0.6}
C {lab_pin.sym} 800 -260 0 0 {name=l8 lab=vdd}
C {gnd.sym} 800 -140 0 0 {name=l9 lab=GND}
C {lab_wire.sym} 790 -40 0 0 {name=l10 lab=outp}
C {lab_wire.sym} 730 40 0 0 {name=l11 lab=outn}
C {lab_wire.sym} 450 -80 0 0 {name=l14 lab=inp}
C {lab_wire.sym} 450 -40 0 0 {name=l15 lab=inn}
C {lab_wire.sym} 470 0 0 0 {name=l16 lab=vcm}
C {lab_wire.sym} 480 80 0 0 {name=l17 lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 880 20 0 0 {name=CLP
model=cap_cmim
spiceprefix=X
w=81.6u
l=81.6u
m=1}
C {gnd.sym} 880 80 0 0 {name=l12 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 760 100 0 0 {name=CLN
model=cap_cmim
spiceprefix=X
w=81.6u
l=81.6u
m=1}
C {gnd.sym} 760 160 0 0 {name=l13 lab=GND}
C {code_shown.sym} 100 440 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="* kit models at tt, their compact models loaded before the netlist is read
.control
pre_osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.options method=gear reltol=1e-4 gmin=1e-14 itl1=1000
"}
C {code_shown.sym} 920 440 0 0 {name=BUFFER only_toplevel=true
value="* the buffer and its leaves
* xschem writes each leaf with its subcircuit lines commented,
* so they are put back here.
.include spice/pb_fdda.sp
.include spice/pocketbuffer.sp
.subckt pb_bias ibias_int vbn vbp vbpc vrc vdd vssf vss
.include build/pb_bias.spice
.ends
.subckt pb_reference ibias_int vssf vss
.include build/pb_reference.spice
.ends
.subckt pb_biasctl en_bias ibias ibias_int vbn vbp vrc valid vssb vdd vss
.include build/pb_biasctl.spice
.ends
.subckt pb_input in1p in1n in2p in2n x y gca gcb gcc vcmfb vbn vbpc vsrc vssf vss da1
.include build/pb_input.spice
.ends
.subckt pb_cmfb sensep sensen vcm vcmfb gcc vbpc vsrc
.include build/pb_cmfb.spice
.ends
.subckt pb_output in out vbp vrc vso vdd vssf vss
.include build/pb_output.spice
.ends
.subckt pb_power en en_bias valid vbp vsrc vso vssf gca gcb gcc x y vcmfb outp outn vcm vdd vss early enable enable_b release
.include build/pb_power.spice
.ends
"}
C {code_shown.sym} 1900 440 0 0 {name=RUN only_toplevel=true
value="* closed-loop response
.control
set num_threads=1
save outp outn
ac dec 20 10 1meg
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain)
meas ac gain_lf find gain at=10
meas ac bw_hz when gain_db=-3.0103 fall=1
print gain_lf bw_hz
.endc
"}
