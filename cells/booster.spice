* Gate booster of the share and calibration switches: the gate line about 0.9 vdd above level
* while on, at vss while off
.subckt booster level gate on onb vdd vss

* boost capacitor
* About 400 fF against some 40 to 60 fF on the gate line. The large ratio also keeps the boost
* node within 0.15 V of vdd when the bottom plate is grounded at turn-off, so the drain of the
* charge device hardly forward-biases into its well.
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cboost_bottom bottom vss 18f

* bottom plate load
* About 200 fF. When the pass device opens it draws the charge of the gate line and of its own
* gate from the bottom plate faster than the follower replaces it. With only the plate's own
* 18 fF the bottom plate fell 0.27 V below vss when empty plates pulled vcm down to their level,
* and 0.05 V plates fell behind a gate line that rose with the bottom plate. A larger load slides
* too slowly at turn-off for the release line, which does not wait for it. The load hangs on the
* level while the switch is on, and lowers the shared DAC node's swing by 2%.
Xbottom_load bottom vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* While the switch is on, whatever leaves the boost node is drawn from the held level through the
* capacitor. Every device that then has its gate on its source is therefore long, because at
* 125 C a 0.15 um PMOS in that state passes some 100 nA.

* recharge while off
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xground bottom off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost
* Nothing kicks the pass device open. The late line lifts the gate line through the off device,
* the follower then lifts the bottom plate from the level, and only then does the hold device pull
* the pass gate down. A pass device opened onto a bottom plate that was released but not yet
* followed would drag that plate below vss. A bottom plate still grounded while the follower
* conducts would drain the level, and so the shared charge.
* The follower stays 1/1 um although the bottom plate load makes the boost up to 2 ns slower
* at ss, -40 C: a 3/1 um follower cost 0.08 LSB of end-point linearity and a 1/0.5 um one
* 0.04 LSB. The pass device is 3 um wide, which still slides the gate line down with the bottom
* plate at turn-off; its gate is charge that the hold device dumps onto the bottom plate.
Xfollow level gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold pgate gate held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_enable held release bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlift pgate gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Minimum width: the channel that it gives up as the release line rises lands on the floating pass
* gate, which a 1 um device kicked 20 to 40 mV past vdd.
Xrelease pgate release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off
* Three steps, each from the one before. The bottom plate is grounded first, with the pass device
* still on, so the whole boosted stack slides down by the level. The release line then closes the
* pass device, and the late line pulls the gate line, by now under vdd, to vss. Pulled down in
* any other order, the off device or the pass device would see more than vdd.
Xoff gate vdd late vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local timing
* The off line follows the on line at once. The release line follows the slow complement, and the
* late line follows release through a weak pull-up into a large load. At turn-off the three steps
* therefore come in that order, while at turn-on all three lines move within about 2 ns.
Xoff_n off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_p off on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_n release onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Minimum width, into a 45 fF load, so that the release line rises in about 1 ns. A faster edge
* kicks the pass gate past vdd through the release device.
Xrelease_p release onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The delay comes from a short pull-up into 60 fF rather than from a long one into 20 fF. A
* 0.42/2 um pull-up gave up its channel onto the delayed node as the release line rose and kicked
* it 90 mV past vdd; a 0.5 um one gives up a quarter of that charge into three times the load.
* The 1 um pull-down brings the larger load down at turn-on in the time the old one took.
Xdelay_n delayed release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_p delayed release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_n late delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Minimum width. The gate line follows the late line up, and a faster rise kicks the floating
* pass gate past vdd through the lift and pass devices.
Xlate_p late delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing loads: off about 20 fF, release 45 fF, delayed 60 fF
* They keep the edges of the on lines, and the channels of the devices that switch them, from
* kicking these nodes past the rails.
Xoff_load off vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrelease_load release vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xdelay_load delayed vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* The share lines reach two boosters a bank, the calibration lines one.
Con_wire on vss 12f
Conb_wire onb vss 12f
.ends booster
