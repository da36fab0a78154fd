* Share switches of one bank side, NMOS with a gate that a booster lifts above the DAC node
.subckt share_switch plate0 plate1 plate2 plate3 node gate vss

* share devices
* On, the gate line sits about 0.9 vdd above the node, about 0.6 kohm a device at 1.35 V and
* slow_cold. Off, it is at vss, at least 0.2 V below every plate and the node at any supply.
Xshare0 plate0 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare1 plate1 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare2 plate2 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare3 plate3 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The four devices sit together beside their booster, so the gate line is short.
Cgate_wire gate vss 12f
.ends share_switch
