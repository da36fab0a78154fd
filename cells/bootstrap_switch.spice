* Bootstrapped NMOS sampling switch, tracks while track is high
.subckt bootstrap_switch in out track trackb vdd vss

* main switch
* Every device on the boosted lines sits in an isolated p-well over deep n-well, because the gate
* line reaches the input plus the boost, too far above the substrate. The well is tied to the
* bottom plate of the boost capacitor, which follows the input while tracking and is grounded
* while holding, so the gate sees only the boost against it. The well's junction to the deep
* n-well is left out of the netlist, because the kit's pw2dn and ps2dn subcircuits stop ngspice's
* gear integration (their series resistance comes out at picoohms with the area in square
* microns). The well is driven at every instant, so that junction adds only load and leakage.
Xmain in gate out bottom sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost capacitor
* About 55 fF against some 15 fF on the gate line, so the gate sits about 0.8 vdd above the
* input. With the 95% of a larger capacitor, Xoff saw 2.3 V drain to source at -40 C when the
* track line dropped under a 1.75 V input.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cboost_bottom bottom vss 6f

* recharge while holding
* The charge device is 2 um wide so that at opening it brings the boost node down to vdd about
* as fast as the gate line falls. At 1 um the boost node stood 2.09 V above the falling gate.
Xbottom bottom trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost path while tracking
* The pass device is weak, so the gate line rises over about 2 ns and a plate that starts at
* 0 V keeps up with it. A fast edge left 2.8 V from gate to plate. Ron is still below 0.4 kohm
* from 0.3 to 1.5 V at slow_cold and 1.62 V.
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfollow bottom gate in bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkick pgate track bottom bottom sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhold pgate gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off
* The gate is pulled down into the track line itself through a device whose gate sits at vdd.
* Its source then stays at vdd while tracking, so no drain-source pair exceeds vdd, and the
* sampling edge is set by the driver's falling edge alone. It has a well of its own, tied to the
* track line. It is 6 um wide so that the gate line keeps up with the falling track line when
* its gate drive is low. Under a 1.75 V input at -40 C, 2 um left 2.04 V across it with vdd at
* 1.62 V, and 4 um left 1.98 V at tt.
Xoff gate vdd track track sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The pass device is turned off from vdd rather than from the bottom plate. While the gate is
* pulled down, the boosted stack slides only until the pass device opens, and the bottom plate
* stays above ground. It is grounded later, when the driver's slow complement rises.
Xlift pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half of the track line, which serves the P and N switch of one capacitor across the array
Ctrack_wire track vss 15f
.ends bootstrap_switch
