* Four-channel unity-gain buffer

* each channel as pocketbuffer: cell A compares inp with outp, cell B compares outn with inn
.subckt pocketbuffer_x4 inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3
+ outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vcm ibias en_bias en0 en1 en2 en3 vdd vss
xarray inp0 outp0 outn0 inn0 outp0 outn0 outp0 outn0
+ inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ vcm ibias en_bias en0 en1 en2 en3 vdd vss pb_array4
.ends
