* Junction of the count case
.model case_junction d (is=1e-17)
.subckt pb_nwell sub well area=1 pj=1
dj sub well case_junction area={area}
.ends
