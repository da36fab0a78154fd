* waksar sequencer, Icarus co-simulation between XSPICE bridges

.subckt sequencer clk en dec trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3 share_a share_b
+ cal_a cal_b rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 strobe t5
+ t4 t3 t2 t1 t0 half dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready

* Inputs
* One threshold at mid-supply, because an unknown band between two thresholds reaches
* Icarus as 0 to x to 1, which it counts as two rising clock edges.
aread [clk en dec trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [clk_d en_d dec_d trim_load_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ sequencer_read
.model sequencer_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Logic
* The output delay stands for a flip-flop's clock-to-output time.
alogic [clk_d en_d dec_d trim_load_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [sample_a0_d sample_a1_d sample_a2_d sample_a3_d sample_b0_d sample_b1_d sample_b2_d sample_b3_d
+ share_a_d share_b_d cal_a_d cal_b_d rst_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d strobe_d t5_d t4_d t3_d t2_d t1_d t0_d half_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d ready_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" delay=0.3n
+ sim_args=["$ROOT/build/rtl/waksar_sequencer_cosim.vvp" "+vcd"]

* Outputs
awrite
+ [sample_a0_d sample_a1_d sample_a2_d sample_a3_d sample_b0_d sample_b1_d sample_b2_d sample_b3_d
+ share_a_d share_b_d cal_a_d cal_b_d rst_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d strobe_d t5_d t4_d t3_d t2_d t1_d t0_d half_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d ready_d]
+ [sample_a0 sample_a1 sample_a2 sample_a3 sample_b0 sample_b1 sample_b2 sample_b3
+ share_a share_b cal_a cal_b rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 strobe t5 t4 t3 t2 t1 t0 half
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready]
+ sequencer_write
.model sequencer_write dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.ends sequencer
