* Unity-gain buffer

* cell A compares inp with outp, cell B compares outn with inn
.subckt pocketbuffer inp inn outp outn vcm en ibias vdd vss
xfdda inp outp outn inn outp outn outp outn vcm en ibias vdd vss pb_fdda
.ends
