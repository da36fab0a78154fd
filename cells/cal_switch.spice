* Calibration switches of one bank, NMOS with a gate that a booster lifts above vcm
.subckt cal_switch plate_p0 plate_p1 plate_p2 plate_p3 plate_n0 plate_n1 plate_n2 plate_n3 vcm gate
+ vss

* calibration devices
* Off, with the gate at vss, they stay off for plates anywhere from 0.2 to 1.6 V, which a PMOS
* with its gate at vdd does not at 1.62 V. On, each is about 0.8 kohm at vcm and slow_cold. They
* are 2 um wide so that a plate starting at 0.2 V keeps up with the rising gate, which would
* otherwise run more than vdd ahead of it.
Xcal_p0 plate_p0 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_p1 plate_p1 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_p2 plate_p2 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_p3 plate_p3 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_n0 plate_n0 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_n1 plate_n1 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_n2 plate_n2 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_n3 plate_n3 gate vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate line across the bank's eight capacitors
Cgate_wire gate vss 24f
.ends cal_switch
