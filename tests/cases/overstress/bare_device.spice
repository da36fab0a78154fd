* a cell with a bare MOS line, which the reader cannot map
.subckt pair in out boost vdd vss
Mpass in boost out vss nmos_model w=1u l=0.15u
.ends pair
