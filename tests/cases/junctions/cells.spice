* Cells of the junction count case
.subckt leaf a sub
r1 a sub 1k
.ends leaf
