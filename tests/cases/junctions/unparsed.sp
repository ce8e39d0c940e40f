* Junction count case with a line that is no netlist line
.include junction.sp
x1 0 a pb_nwell area=1 pj=4
.weird 1 2
.end
