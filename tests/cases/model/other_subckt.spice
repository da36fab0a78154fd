.subckt other a b
.ends
