* two-level cell for the overstress reader
.subckt inverter in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload out vss 1f
.ends inverter

.subckt pair in out boost vdd vss
Xfirst in middle vdd vss inverter
Xpass middle boost out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap boost middle sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
