* Buffer from a sequencer output to switch gates, with its complement
.subckt switch_driver in out outb vdd vss

* input stage
Xinput_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinput_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* true output
Xtrue_n out middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrue_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complement
* It is taken from the true output and its pull-up is weak, so outb rises well after out has
* fallen. A bootstrap switch then drops its boost capacitor only after the gate is down, and
* does not bleed the capacitor or pull on the input while it still tracks.
Xcomplement_n outb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcomplement_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* About 35 fF. The fast true output kicks outb through the complement's gate overlap, by 0.2 V
* past a rail at -40 C with nothing more on it.
Xoutb_load outb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends switch_driver
