* Whole-converter fixture: supplies, reference, clock, enable pin and the converter with its pin loads

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference_source 0 {vref}
Rreference reference_source vref 50

* clock, 32 MHz with 1 ns edges, first rise at 20 ns
Vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 14.625n 31.25n)
Rclock clock_source clk 50
Cclock clk 0 20f

* enable pin, driven from enable_source by each deck
Renable enable_source en 50
Cenable en 0 20f

* input through the bench's 200 ohm source, one per side
Rinput_p input_p_source inp 200
Rinput_n input_n_source inn 200

Xadc inp inn vref vcm clk en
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
