* Whole-converter fixture: supplies, reference, clock, enable pin and the converter with its pin loads

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference_source 0 {vref}
Rreference reference_source vref 50

* clock, 32 MHz with 1 ns edges, first rise at 20 ns
* Each edge crosses mid-supply on a breakpoint, with a second one 2 ps later, so the
* sequencer's bridge sees every edge at the same point of it whatever the time steps around.
Vclock clock_source 0 pwl(0 0 0.5n {vdd/2} 0.502n {0.502*vdd} 1n {vdd}
+ 15.625n {vdd} 16.125n {vdd/2} 16.127n {0.498*vdd} 16.625n 0 31.25n 0) r=0 td=20n
Rclock clock_source clk 50
Cclock clk 0 20f

* enable pin, driven from enable_source by each deck
Renable enable_source en 50
Cenable en 0 20f

* stored trim code and its load pin, from the parameters that each deck sets
* The code is stored_code until code_change and second_code after it, held like EN.
Vtrim_load trim_load_source 0 {vdd*trim_load_level}
Vtrim_in5 trim_in5_source 0 pwl(0 {vdd*(floor(stored_code/32) - 2*floor(stored_code/64))}
+ {code_change} {vdd*(floor(stored_code/32) - 2*floor(stored_code/64))}
+ {code_change + 1n} {vdd*(floor(second_code/32) - 2*floor(second_code/64))})
Vtrim_in4 trim_in4_source 0 pwl(0 {vdd*(floor(stored_code/16) - 2*floor(stored_code/32))}
+ {code_change} {vdd*(floor(stored_code/16) - 2*floor(stored_code/32))}
+ {code_change + 1n} {vdd*(floor(second_code/16) - 2*floor(second_code/32))})
Vtrim_in3 trim_in3_source 0 pwl(0 {vdd*(floor(stored_code/8) - 2*floor(stored_code/16))}
+ {code_change} {vdd*(floor(stored_code/8) - 2*floor(stored_code/16))}
+ {code_change + 1n} {vdd*(floor(second_code/8) - 2*floor(second_code/16))})
Vtrim_in2 trim_in2_source 0 pwl(0 {vdd*(floor(stored_code/4) - 2*floor(stored_code/8))}
+ {code_change} {vdd*(floor(stored_code/4) - 2*floor(stored_code/8))}
+ {code_change + 1n} {vdd*(floor(second_code/4) - 2*floor(second_code/8))})
Vtrim_in1 trim_in1_source 0 pwl(0 {vdd*(floor(stored_code/2) - 2*floor(stored_code/4))}
+ {code_change} {vdd*(floor(stored_code/2) - 2*floor(stored_code/4))}
+ {code_change + 1n} {vdd*(floor(second_code/2) - 2*floor(second_code/4))})
Vtrim_in0 trim_in0_source 0 pwl(0 {vdd*(stored_code - 2*floor(stored_code/2))}
+ {code_change} {vdd*(stored_code - 2*floor(stored_code/2))}
+ {code_change + 1n} {vdd*(second_code - 2*floor(second_code/2))})
Rtrim_load trim_load_source trim_load 50
Rtrim_in5 trim_in5_source trim_in5 50
Rtrim_in4 trim_in4_source trim_in4 50
Rtrim_in3 trim_in3_source trim_in3 50
Rtrim_in2 trim_in2_source trim_in2 50
Rtrim_in1 trim_in1_source trim_in1 50
Rtrim_in0 trim_in0_source trim_in0 50
Ctrim_load trim_load 0 20f
Ctrim_in5 trim_in5 0 20f
Ctrim_in4 trim_in4 0 20f
Ctrim_in3 trim_in3 0 20f
Ctrim_in2 trim_in2 0 20f
Ctrim_in1 trim_in1 0 20f
Ctrim_in0 trim_in0 0 20f

* input through the bench's 200 ohm source, one per side
Rinput_p input_p_source inp 200
Rinput_n input_n_source inn 200

Xadc inp inn vref vcm clk en trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 waksar

* output pin loads
Cvcm vcm 0 1p
Cready ready 0 20f
Cdvalid dvalid 0 20f
Cdout9 dout9 0 20f
Cdout8 dout8 0 20f
Cdout7 dout7 0 20f
Cdout6 dout6 0 20f
Cdout5 dout5 0 20f
Cdout4 dout4 0 20f
Cdout3 dout3 0 20f
Cdout2 dout2 0 20f
Cdout1 dout1 0 20f
Cdout0 dout0 0 20f
