* Buffer from a sequencer output to switch gates, with its complement
.subckt switch_driver in out outb vdd vss

* input stage
Xinput_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinput_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* true output
* Keep the rising edge fast. With half this pull-up the share switches' boosters lost shared
* charge at turn-on, up to 0.6 mV of the DAC node between mismatch samples at fast_hot.
Xtrue_n out middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrue_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complement
* It is taken from the true output and its pull-up is weak, so outb rises well after out has
* fallen. A bootstrap switch then drops its boost capacitor only after the gate is down, and
* does not bleed the capacitor or pull on the input while it still tracks.
* The slow rise comes from the load rather than from a long pull-up, and the pull-down is 1 um,
* because the channel charge of whichever device turns off lands on outb. With a 0.42/1 um
* pull-up, a 2 um pull-down and 35 fF, that took outb 28 mV past vdd and 39 mV below vss.
Xcomplement_n outb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcomplement_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* About 140 fF, which keeps the rise of outb near 4.5 ns to mid-supply at ss and -40 C.
Xoutb_load outb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends switch_driver
