* Junction count case
.include cells.spice
.include junction.sp
.param wires=0

* two junctions in a pair, the pair placed twice
.subckt pair a b sub
xj1 sub a pb_nwell area=1 pj=4
xj2 sub b
+ pb_nwell area=1 pj=4
.ends

* the cells file defines leaf first, so this copy and its junction are not simulated
.subckt leaf a sub
xj sub a pb_nwell area=1 pj=4
.ends

v1 a 0 0.4
rb b 0 1meg
xpair1 a b 0 pair
XPAIR2 A B 0 PAIR
xleaf a 0 leaf

* one junction of the two branches
.if (wires == 1)
xwired 0 a pb_nwell area=1 pj=4
.else
xplain 0 b pb_nwell area=1 pj=4 ; the one taken
.endif

.control
op
print v(a) v(b)
.endc
.end
