* Bootstrapped NMOS sampling switch, tracks while track is high
.subckt bootstrap_switch in out track trackb vdd vss

* main switch
* Its gate and the boost node reach vin + vdd against the substrate. Only wells and junctions
* see that, as the inverted channel keeps the oxide at vdd.
Xmain in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost capacitor
* About 47 fF against some 15 fF on the gate line, so the gate sits about 0.8 vdd above the
* input: 1.64 V at ss, -40 C and 1.98 V. The turn-off device starts to conduct with the gate
* less vdd and its threshold across it, and at 5 x 5 um that reached 2.0 V under a 1.75 V input.
* Ron stays below 0.52 kohm from 0.3 to 1.5 V at slow_cold and 1.62 V.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=4.2
Cboost_bottom bottom vss 6f

* recharge while holding
Xbottom bottom trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The charge device also takes the boost node down to vdd while the gate falls, so it is wide
* enough to keep pace with the gate: at 1 um the node stood 2.2 V above the falling gate. It is
* 0.2 um long because at 0.15 um, 3 um wide, it let the boost node sag by 0.18 V over a track at
* ff and 125 C.
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost path while tracking
* The pass device is weak, so the gate line rises over about 2 ns and a plate that starts at
* 0 V keeps up with it. A fast edge left 2.8 V from gate to plate.
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfollow bottom gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The rising track line lifts the pass gate past vdd through the lift device's overlap and the
* charge device's channel charge until the kick device takes it. The kick device is low-Vt to
* take it sooner, and the pass gate still goes 24 mV past vdd at ss and -40 C.
Xkick pgate track bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhold pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off
* The gate is pulled down into the track line itself through a device whose gate sits at vdd.
* Its source then stays at vdd while tracking, and the sampling edge is set by the driver's
* falling edge alone. The device is low-Vt and 4 um wide so that it conducts early on the
* falling track line and the gate keeps within 1.98 V of it; a standard device saw 2.23 V at ss,
* -40 C and a 1.75 V input.
Xoff gate vdd track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The pass device is turned off from vdd rather than from the bottom plate. While the gate is
* pulled down, the charge device brings the boosted stack down with it, and the bottom plate
* stays above ground. It is grounded later, when the driver's slow complement rises. A wider lift
* device keeps the pass gate of the side near vss from being dragged below vss by the falling
* gate, but at 6 um it moved that side's sample by 0.6 mV across its inputs at ff and 125 C.
Xlift pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half of the track line, which serves the P and N switch of one capacitor across the array
Ctrack_wire track vss 15f
.ends bootstrap_switch
