* Calibration switches of one bank, NMOS with a gate bootstrapped to vcm
.subckt cal_switch plate_p0 plate_p1 plate_p2 plate_p3 plate_n0 plate_n1 plate_n2 plate_n3 vcm on onb
+ vdd vss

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

* booster
* The share switch's booster, device for device, with vcm in place of the DAC node. One booster
* serves both sides, so their devices see the same gate.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cboost_bottom bottom vss 18f

* recharge while off
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xground bottom off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost
Xfollow vcm gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold pgate gate held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_enable held release bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlift pgate gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease pgate release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-off
Xoff gate vdd late vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local timing
* The off line follows the calibration line at once. The release line follows the slow complement, and the
* late line follows release through a weak, long pull-up. At turn-off the three steps therefore
* come in that order, while at turn-on all three lines move within about a ns.
Xoff_n off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_p off on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_n release onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrelease_p release onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_n delayed release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay_p delayed release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_n late delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate_p late delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* About 20 fF each, which keeps the edges of the calibration lines from kicking these small nodes past
* the rails.
Xoff_load off vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrelease_load release vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xdelay_load delayed vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate line across the bank's eight capacitors, and the bank's calibration lines
Cgate_wire gate vss 24f
Con_wire on vss 12f
Conb_wire onb vss 12f
.ends cal_switch
