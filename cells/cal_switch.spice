* Transmission gate from a bank capacitor's top plate to vcm, closed only during calibration
.subckt cal_switch plate vcm on onb vdd vss
Xn plate on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp plate onb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cal_switch
