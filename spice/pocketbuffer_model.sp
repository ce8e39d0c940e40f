* Unity-gain buffer, Verilog-A model

* the FD-DDA model wired as pocketbuffer wires pb_fdda: cell A compares inp with outp,
* cell B compares outn with inn
.model pb_fdda_va pb_fdda_model

.subckt pocketbuffer_model inp inn outp outn vcm en ibias vdd vss
+ ib_a=80e-9 ib_b=80e-9 la1=-5.0 la2=0.0 la3=0.0 lb1=-5.0 lb2=0.0 lb3=0.0 vlaw=0.4 span=0.1
+ vx0=0.22 ix0=0.0 gox=1e-9 ist0=80e-9 gst=2e-6 cx=0.6e-12 vfb0=0.3 is0=40e-9
+ lc1=-5.0 lc2=0.0 lc3=0.0 id0=40e-9 gd=1e-6 cfb=0.5e-12 i2=200e-9 gm2=6.5e-6 go2=20e-9 vo0=0.4
+ rc=500e3 cc=3.3e-12 cout=0.1e-12 cin=0.2e-12 csense=0.1e-12 cvcm=0.1e-12 iin0=10e-12
+ kin=-30.0 iref=40e-9 vref0=0.3 vslope=0.04 iaux=200e-9 tau=50e-6 gclamp=10e-6
n1 inp outp outn inn outp outn outp outn vcm en ibias vdd vss pb_fdda_va
+ ib_a={ib_a} ib_b={ib_b} la1={la1} la2={la2} la3={la3} lb1={lb1} lb2={lb2} lb3={lb3}
+ vlaw={vlaw} span={span} vx0={vx0} ix0={ix0} gox={gox} ist0={ist0} gst={gst} cx={cx} vfb0={vfb0}
+ is0={is0} lc1={lc1} lc2={lc2} lc3={lc3} id0={id0} gd={gd} cfb={cfb} i2={i2} gm2={gm2} go2={go2}
+ vo0={vo0} rc={rc} cc={cc} cout={cout} cin={cin} csense={csense} cvcm={cvcm} iin0={iin0}
+ kin={kin} iref={iref} vref0={vref0} vslope={vslope} iaux={iaux} tau={tau}
+ gclamp={gclamp}
.ends
