* overstress: one sampling line with its driver, closing onto the plates and opening

.param start=0.75 input=1.6

* supplies
vsupply vdd 0 {vdd}
vcommon common 0 {vicm}

* Input, 200 ohm a side. The N side takes the mirror of the P side about common mode, so a 1.75 V
* input leaves 0.05 V on the other side.
vinp sourcep 0 {input}
vinn sourcen 0 {2*vicm - input}
rinp sourcep inp 200
rinn sourcen inn 200

* the seven other switches of each side on the input, off
Xidle_main_p inp 0 common 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xidle_follow_p 0 0 inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidle_main_n inn 0 common 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xidle_follow_n 0 0 inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sequencer edge into the driver
* The line tracks for seven cycles and opens on the edge at 250 ns.
vsample ctl_sample 0 pwl(0 0 31.25n 0 32.25n {vdd} 250n {vdd} 251n 0)
rsample ctl_sample sample 100
Xdrive_sample sample track trackb vdd 0 switch_driver

* the P and N switch of one capacitor
Xsample_p inp plate_p track trackb vdd 0 bootstrap_switch
Xsample_n inn plate_n track trackb vdd 0 bootstrap_switch

* Plates as the bank loads them: the bank capacitor, and the off share and calibration devices,
* whose far sides, the DAC node and vcm, are held at common mode here.
Cplate_p plate_p 0 1.18p
Cplate_n plate_n 0 1.18p
Xshare_off_p plate_p 0 common 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare_off_n plate_n 0 common 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_off_p plate_p 0 common 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_off_n plate_n 0 common 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The trapezoidal rule rings on the driver outputs, so the deck integrates with gear.
.option method=gear

* starting levels
.ic v(plate_p)={start} v(plate_n)={start}
