* waksar converter: analog core with its sequencer
.subckt waksar inp inn vref vcm clk en trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

Xcore inp inn vref vcm
+ sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3
+ share_a share_b cal_a cal_b rst
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ strobe trim5 trim4 trim3 trim2 trim1 trim0 half dec vdd vss waksar_core

Xsequencer clk en dec trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3
+ share_a share_b cal_a cal_b rst
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ strobe trim5 trim4 trim3 trim2 trim1 trim0 half
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready sequencer
.ends waksar
