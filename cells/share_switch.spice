* Share switches of one bank side, NMOS with a gate bootstrapped to the DAC node
.subckt share_switch plate0 plate1 plate2 plate3 node on onb vdd vss

* share devices
* On, the gate line sits about 0.9 vdd above the node, about 0.6 kohm a device at 1.35 V and
* slow_cold. Off, it is at vss, at least 0.2 V below every plate and the node at any supply.
Xshare0 plate0 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare1 plate1 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare2 plate2 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare3 plate3 gate node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost capacitor
* About 400 fF against some 40 fF on the gate line. The large ratio also keeps the boost node
* within 0.15 V of vdd when the bottom plate is grounded at turn-off, so the drain of the charge
* device hardly forward-biases into its well.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cboost_bottom bottom vss 18f

* While the switch is on, whatever leaves the boost node is drawn from the held node through the
* capacitor. Every device that then has its gate on its source is therefore long, because at
* 125 C a 0.15 um PMOS in that state passes some 100 nA.

* recharge while off
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xground bottom off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost
* Nothing kicks the pass device open. The late line lifts the gate line through the off device,
* the follower then lifts the bottom plate from the node, and only then does the hold device pull
* the pass gate down. A pass device opened onto a bottom plate that was released but not yet
* followed would drag that plate below vss. A bottom plate still grounded while the follower
* conducts would drain the node, and so the shared charge.
Xfollow node gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold pgate gate held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_enable held release bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlift pgate gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease pgate release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-off
* Three steps, each from the one before. The bottom plate is grounded first, with the pass device
* still on, so the whole boosted stack slides down by the node voltage. The release line then
* closes the pass device, and the late line pulls the gate line, by now under vdd, to vss. Pulled
* down in any other order, the off device or the pass device would see more than vdd.
Xoff gate vdd late vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local timing
* The off line follows the share line at once. The release line follows the slow complement, and the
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

* About 20 fF each, which keeps the edges of the share lines from kicking these small nodes past
* the rails.
Xoff_load off vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrelease_load release vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xdelay_load delayed vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* The four devices sit together beside their booster, so the gate line is short. The share lines
* reach two boosters a bank.
Cgate_wire gate vss 12f
Con_wire on vss 12f
Conb_wire onb vss 12f
.ends share_switch
