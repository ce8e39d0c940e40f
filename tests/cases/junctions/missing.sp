* Junction count case with a missing include
.include junction.sp
.include absent.sp
x1 0 a pb_nwell area=1 pj=4
.end
