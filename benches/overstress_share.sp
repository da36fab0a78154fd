* overstress: share and calibration switches with their boosters and drivers, closing and opening

* Plate levels of the held samples, alternating on each side. The N side holds the mirror of the
* P side about common mode, so a 1.75 V input leaves 0.05 V there.
.param p_first=1.6 p_second=0.2 n_first=0.2 n_second=1.6

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon common 0 {vicm}
rcommon common vcm 10k

* share lines of one bank, as in a frame: one driver for both boosters
vshare ctl_share 0 pwl(0 0 40n 0 41n {vdd} 150n {vdd} 151n 0)
rshare ctl_share share 100
Xdrive_share share share_on share_onb vdd 0 switch_driver

* both sides onto a reset DAC node, each with 4.7 pF of array and 20 fF of comparator input
Xboost_share_p dacp share_gate_p share_on share_onb vdd 0 booster
Xshare_p share_p0 share_p1 share_p2 share_p3 dacp share_gate_p 0 share_switch
Xboost_share_n dacn share_gate_n share_on share_onb vdd 0 booster
Xshare_n share_n0 share_n1 share_n2 share_n3 dacn share_gate_n 0 share_switch
Cdac_p dacp 0 4.72p
Cdac_n dacn 0 4.72p
Cshare_p0 share_p0 0 1.18p
Cshare_p1 share_p1 0 1.18p
Cshare_p2 share_p2 0 1.18p
Cshare_p3 share_p3 0 1.18p
Cshare_n0 share_n0 0 1.18p
Cshare_n1 share_n1 0 1.18p
Cshare_n2 share_n2 0 1.18p
Cshare_n3 share_n3 0 1.18p

* calibration of one bank onto vcm
vcal ctl_cal 0 pwl(0 0 40n 0 41n {vdd} 150n {vdd} 151n 0)
rcal ctl_cal cal 100
Xdrive_cal cal cal_on cal_onb vdd 0 switch_driver
Xboost_cal vcm cal_gate cal_on cal_onb vdd 0 booster
Xcal cal_p0 cal_p1 cal_p2 cal_p3 cal_n0 cal_n1 cal_n2 cal_n3 vcm cal_gate 0 cal_switch
Ccal_p0 cal_p0 0 1.18p
Ccal_p1 cal_p1 0 1.18p
Ccal_p2 cal_p2 0 1.18p
Ccal_p3 cal_p3 0 1.18p
Ccal_n0 cal_n0 0 1.18p
Ccal_n1 cal_n1 0 1.18p
Ccal_n2 cal_n2 0 1.18p
Ccal_n3 cal_n3 0 1.18p

* The trapezoidal rule rings on the driver outputs, which reads as overshoot that is not there.
.option method=gear

* starting levels
.ic v(dacp)={vref} v(dacn)={vref}
.ic v(share_p0)={p_first} v(share_p1)={p_second} v(share_p2)={p_first} v(share_p3)={p_second}
.ic v(share_n0)={n_first} v(share_n1)={n_second} v(share_n2)={n_first} v(share_n3)={n_second}
.ic v(cal_p0)={p_first} v(cal_p1)={p_second} v(cal_p2)={p_first} v(cal_p3)={p_second}
.ic v(cal_n0)={n_first} v(cal_n1)={n_second} v(cal_n2)={n_first} v(cal_n3)={n_second}
