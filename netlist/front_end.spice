* Sampling front end: both banks, the capacitor array, DAC reset and bottom-plate drivers
.subckt front_end inp inn vref vcm sample_a0 sample_a1 sample_a2 sample_a3
+ sample_b0 sample_b1 sample_b2 sample_b3 share_a share_b cal_a cal_b rst
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dacp dacn vdd vss

* capacitors, with the dummy units' bottom plates on vref
Xcaps tap0 tap1 tap2 tap3 tan0 tan1 tan2 tan3 tbp0 tbp1 tbp2 tbp3 tbn0 tbn1 tbn2 tbn3
+ dacp dacn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vss cap_array

* banks
Xbank_a inp inn vcm tap0 tap1 tap2 tap3 tan0 tan1 tan2 tan3 dacp dacn
+ track_a0 track_a1 track_a2 track_a3 trackb_a0 trackb_a1 trackb_a2 trackb_a3
+ share_a_on share_a_onb cal_a_on cal_a_onb vdd vss sample_bank
Xbank_b inp inn vcm tbp0 tbp1 tbp2 tbp3 tbn0 tbn1 tbn2 tbn3 dacp dacn
+ track_b0 track_b1 track_b2 track_b3 trackb_b0 trackb_b1 trackb_b2 trackb_b3
+ share_b_on share_b_onb cal_b_on cal_b_onb vdd vss sample_bank

* Every sampling line has its own driver of the same size and the same load, two bootstrap
* switches with their share of the wire, so the four sampling instants of a bank stay 250 ns
* apart.
Xdrive_sample_a0 sample_a0 track_a0 trackb_a0 vdd vss switch_driver
Xdrive_sample_a1 sample_a1 track_a1 trackb_a1 vdd vss switch_driver
Xdrive_sample_a2 sample_a2 track_a2 trackb_a2 vdd vss switch_driver
Xdrive_sample_a3 sample_a3 track_a3 trackb_a3 vdd vss switch_driver
Xdrive_sample_b0 sample_b0 track_b0 trackb_b0 vdd vss switch_driver
Xdrive_sample_b1 sample_b1 track_b1 trackb_b1 vdd vss switch_driver
Xdrive_sample_b2 sample_b2 track_b2 trackb_b2 vdd vss switch_driver
Xdrive_sample_b3 sample_b3 track_b3 trackb_b3 vdd vss switch_driver

* share and calibration drivers
Xdrive_share_a share_a share_a_on share_a_onb vdd vss switch_driver
Xdrive_cal_a cal_a cal_a_on cal_a_onb vdd vss switch_driver
Xdrive_share_b share_b share_b_on share_b_onb vdd vss switch_driver
Xdrive_cal_b cal_b cal_b_on cal_b_onb vdd vss switch_driver

* DAC reset
Xdrive_reset rst reset_on reset_onb vdd vss switch_driver
Xreset_p dacp vref reset_on reset_onb vdd vss reset_switch
Xreset_n dacn vref reset_on reset_onb vdd vss reset_switch

* bottom-plate drivers, scaled with the bit down to minimum width
Xdrive_dp8 dp8 dp8_on dp8_unused vdd vss switch_driver
Xbottom_p8 dp8_on bp8 vref vss dac_driver wn=3 wp=12
Xdrive_dp7 dp7 dp7_on dp7_unused vdd vss switch_driver
Xbottom_p7 dp7_on bp7 vref vss dac_driver wn=1.5 wp=6
Xdrive_dp6 dp6 dp6_on dp6_unused vdd vss switch_driver
Xbottom_p6 dp6_on bp6 vref vss dac_driver wn=0.75 wp=3
Xdrive_dp5 dp5 dp5_on dp5_unused vdd vss switch_driver
Xbottom_p5 dp5_on bp5 vref vss dac_driver wn=0.42 wp=1.5
Xdrive_dp4 dp4 dp4_on dp4_unused vdd vss switch_driver
Xbottom_p4 dp4_on bp4 vref vss dac_driver wn=0.42 wp=0.75
Xdrive_dp3 dp3 dp3_on dp3_unused vdd vss switch_driver
Xbottom_p3 dp3_on bp3 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dp2 dp2 dp2_on dp2_unused vdd vss switch_driver
Xbottom_p2 dp2_on bp2 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dp1 dp1 dp1_on dp1_unused vdd vss switch_driver
Xbottom_p1 dp1_on bp1 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dp0 dp0 dp0_on dp0_unused vdd vss switch_driver
Xbottom_p0 dp0_on bp0 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dn8 dn8 dn8_on dn8_unused vdd vss switch_driver
Xbottom_n8 dn8_on bn8 vref vss dac_driver wn=3 wp=12
Xdrive_dn7 dn7 dn7_on dn7_unused vdd vss switch_driver
Xbottom_n7 dn7_on bn7 vref vss dac_driver wn=1.5 wp=6
Xdrive_dn6 dn6 dn6_on dn6_unused vdd vss switch_driver
Xbottom_n6 dn6_on bn6 vref vss dac_driver wn=0.75 wp=3
Xdrive_dn5 dn5 dn5_on dn5_unused vdd vss switch_driver
Xbottom_n5 dn5_on bn5 vref vss dac_driver wn=0.42 wp=1.5
Xdrive_dn4 dn4 dn4_on dn4_unused vdd vss switch_driver
Xbottom_n4 dn4_on bn4 vref vss dac_driver wn=0.42 wp=0.75
Xdrive_dn3 dn3 dn3_on dn3_unused vdd vss switch_driver
Xbottom_n3 dn3_on bn3 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dn2 dn2 dn2_on dn2_unused vdd vss switch_driver
Xbottom_n2 dn2_on bn2 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dn1 dn1 dn1_on dn1_unused vdd vss switch_driver
Xbottom_n1 dn1_on bn1 vref vss dac_driver wn=0.42 wp=0.42
Xdrive_dn0 dn0 dn0_on dn0_unused vdd vss switch_driver
Xbottom_n0 dn0_on bn0 vref vss dac_driver wn=0.42 wp=0.42
.ends front_end
