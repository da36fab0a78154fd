* overstress reader test deck
vsupply vdd 0 1.8
Xdut a b g vdd 0 pair
Xspare b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
