* waksar analog core: sampling banks, DAC, comparator with trim, bias
.subckt waksar_core inp inn vref vcm
+ sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3
+ share_a share_b cal_a cal_b rst
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ strobe t5 t4 t3 t2 t1 t0 half dec vdd vss

* banks and DAC
Xfront inp inn vref vcm
+ sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3
+ share_a share_b cal_a cal_b rst
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dacp dacn vdd vss front_end

* comparator and trim
Xcomparator dacp dacn strobe trim5 trim4 trim3 trim2 trim1 trim0 trim_half dec vbn vdd vss
+ comparator_trimmed

* trim gate drivers
Xdrive_t5 t5 trim5 trim5_b vdd vss switch_driver
Xdrive_t4 t4 trim4 trim4_b vdd vss switch_driver
Xdrive_t3 t3 trim3 trim3_b vdd vss switch_driver
Xdrive_t2 t2 trim2 trim2_b vdd vss switch_driver
Xdrive_t1 t1 trim1 trim1_b vdd vss switch_driver
Xdrive_t0 t0 trim0 trim0_b vdd vss switch_driver
Xdrive_half half trim_half trim_half_b vdd vss switch_driver

* bias and common mode
Xbias vref vbn vcm vdd vss bias
.ends waksar_core
