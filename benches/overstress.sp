* overstress: sampling, share and calibration switches with their drivers, closing and opening

.param start=0.75 input=1.6 share_low=0.2

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon common 0 {vicm}
rcommon common vcm 10k

* Input, 200 ohm a side. The N side takes the mirror of the P side about common mode, so a 1.75 V
* input leaves 0.05 V on the other side.
vinp sourcep 0 {input}
vinn sourcen 0 {2*vicm - input}
rinp sourcep inp 200
rinn sourcen inn 200

* one sampling line, as in the front end
* The line tracks for seven cycles and opens on the edge at 250 ns.
vsample ctl_sample 0 pwl(0 0 31.25n 0 32.25n {vdd} 250n {vdd} 251n 0)
rsample ctl_sample sample 100
Xdrive_sample sample track trackb vdd 0 switch_driver
Xsample_p inp plate_p track trackb vdd 0 bootstrap_switch
Xsample_n inn plate_n track trackb vdd 0 bootstrap_switch
Cplate_p plate_p 0 1.18p
Cplate_n plate_n 0 1.18p

* share switches of one side onto a reset DAC node
* The plates alternate between the input and share_low, and the node starts at vref.
vshare ctl_share 0 pwl(0 0 40n 0 41n {vdd} 150n {vdd} 151n 0)
rshare ctl_share share 100
Xdrive_share share share_on share_onb vdd 0 switch_driver
Xshare share0 share1 share2 share3 node share_on share_onb vdd 0 share_switch
Cshare0 share0 0 1.18p
Cshare1 share1 0 1.18p
Cshare2 share2 0 1.18p
Cshare3 share3 0 1.18p
Cnode node 0 4.7p

* calibration switches of one bank onto vcm
vcal ctl_cal 0 pwl(0 0 40n 0 41n {vdd} 150n {vdd} 151n 0)
rcal ctl_cal cal 100
Xdrive_cal cal cal_on cal_onb vdd 0 switch_driver
Xcal cal_p0 cal_p1 cal_p2 cal_p3 cal_n0 cal_n1 cal_n2 cal_n3 vcm cal_on cal_onb vdd 0 cal_switch
Ccal_p0 cal_p0 0 1.18p
Ccal_p1 cal_p1 0 1.18p
Ccal_p2 cal_p2 0 1.18p
Ccal_p3 cal_p3 0 1.18p
Ccal_n0 cal_n0 0 1.18p
Ccal_n1 cal_n1 0 1.18p
Ccal_n2 cal_n2 0 1.18p
Ccal_n3 cal_n3 0 1.18p

* The trapezoidal rule rings on the driver outputs, which reads as 0.2 V of overshoot that is
* not there, so the deck integrates with gear.
.option method=gear

* starting levels
.ic v(plate_p)={start} v(plate_n)={start} v(node)={vref}
.ic v(share0)={input} v(share1)={share_low} v(share2)={input} v(share3)={share_low}
.ic v(cal_p0)={input} v(cal_p1)={share_low} v(cal_p2)={input} v(cal_p3)={share_low}
.ic v(cal_n0)={share_low} v(cal_n1)={input} v(cal_n2)={share_low} v(cal_n3)={input}
