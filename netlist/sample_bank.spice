* One sampling bank: input, share and calibration switches for both sides
.subckt sample_bank inp inn vcm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 dacp dacn
+ track0 track1 track2 track3 trackb0 trackb1 trackb2 trackb3 share shareb cal calb vdd vss

* sampling
Xsample_p0 inp tp0 track0 trackb0 vdd vss bootstrap_switch
Xsample_p1 inp tp1 track1 trackb1 vdd vss bootstrap_switch
Xsample_p2 inp tp2 track2 trackb2 vdd vss bootstrap_switch
Xsample_p3 inp tp3 track3 trackb3 vdd vss bootstrap_switch
Xsample_n0 inn tn0 track0 trackb0 vdd vss bootstrap_switch
Xsample_n1 inn tn1 track1 trackb1 vdd vss bootstrap_switch
Xsample_n2 inn tn2 track2 trackb2 vdd vss bootstrap_switch
Xsample_n3 inn tn3 track3 trackb3 vdd vss bootstrap_switch

* sharing onto the DAC, one booster a side
Xboost_share_p dacp share_gate_p share shareb vdd vss booster
Xshare_p tp0 tp1 tp2 tp3 dacp share_gate_p vss share_switch
Xboost_share_n dacn share_gate_n share shareb vdd vss booster
Xshare_n tn0 tn1 tn2 tn3 dacn share_gate_n vss share_switch

* calibration, one booster for both sides
Xboost_cal vcm cal_gate cal calb vdd vss booster
Xcal tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 vcm cal_gate vss cal_switch
.ends sample_bank
