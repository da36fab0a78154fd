* Bootstrapped NMOS sampling switch, tracks while track is high
.subckt bootstrap_switch in out track trackb vdd vss

* main switch
* Its gate and the boost node reach vin + vdd against the substrate. Only wells and junctions
* see that, as the inverted channel keeps the oxide at vdd.
Xmain in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost capacitor
* About 55 fF against some 15 fF on the gate line, so the gate sits about 0.8 vdd above the
* input. With the 95% of a larger capacitor, Xoff saw 2.3 V drain to source at -40 C when the
* track line dropped under a 1.75 V input.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cboost_bottom bottom vss 6f

* recharge while holding
Xbottom bottom trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost path while tracking
* The pass device is weak, so the gate line rises over about 2 ns and a plate that starts at
* 0 V keeps up with it. A fast edge left 2.8 V from gate to plate. Ron is still below 0.5 kohm
* from 0.3 to 1.5 V at slow_cold and 1.62 V.
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfollow bottom gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkick pgate track bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhold pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off
* The gate is pulled down into the track line itself through a device whose gate sits at vdd.
* Its source then stays at vdd while tracking, so no drain-source pair exceeds vdd, and the
* sampling edge is set by the driver's falling edge alone.
Xoff gate vdd track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pass device is turned off from vdd rather than from the bottom plate. While the gate is
* pulled down, the boosted stack slides only until the pass device opens, and the bottom plate
* stays above ground. It is grounded later, when the driver's slow complement rises.
Xlift pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half of the track line, which serves the P and N switch of one capacitor across the array
Ctrack_wire track vss 15f
.ends bootstrap_switch
