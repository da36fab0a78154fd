* the small array with a floating plate between tap0 and vss in place of the tap0 to dacp wire
.subckt cap_array tap0 dacp bp8 bpd vss
X0 tap0 vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 tap0 vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 dacp bp8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 dacp bpd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 tap0 vss 4e-14
Cw1 dacp untied_substrate 80f
Cw2 tap0 plate_7 2f
Cw4 plate_7 vss 2f
X4 plate_7 plate_7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw3 bp8 dacp 0.9f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
