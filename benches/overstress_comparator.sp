* overstress: comparator with its trim bank, trim drivers and bias, through runs of decisions
.include $ROOT/netlist/comparator_trimmed.spice

* A strobe every spacing cycles: 2 as in a conversion, 1 as in the trim search. A sign of -1
* mirrors the input and swaps the trim codes.
.param spacing=2 sign=1
.param cycle=31.25n edge=0.3n ramp=0.2n
.param slot={spacing*cycle} frame={(4 + 10*spacing)*cycle}
.param middle={(vicm + vref)/2} unit={vref/1024}

* supplies and bias
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 50
Xbias vref vbn vcm vdd 0 bias
cvcm vcm 0 1p

* strobe
* Ten strobes a frame from cycle 2, a slot apart, each high for half a cycle and launched
* 0.3 ns after the clock edge, as the sequencer's rising and falling flip-flops make it.
vstrobe strobe_source 0 pwl(0 0 {2*cycle + edge} 0 {2*cycle + edge + ramp} {vdd}
+ {2*cycle + cycle/2 + edge} {vdd} {2*cycle + cycle/2 + edge + ramp} 0 {2*cycle + slot + edge} 0
+ {2*cycle + slot + edge + ramp} {vdd} {2*cycle + slot + cycle/2 + edge} {vdd}
+ {2*cycle + slot + cycle/2 + edge + ramp} 0 {2*cycle + 2*slot + edge} 0
+ {2*cycle + 2*slot + edge + ramp} {vdd} {2*cycle + 2*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 2*slot + cycle/2 + edge + ramp} 0 {2*cycle + 3*slot + edge} 0
+ {2*cycle + 3*slot + edge + ramp} {vdd} {2*cycle + 3*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 3*slot + cycle/2 + edge + ramp} 0 {2*cycle + 4*slot + edge} 0
+ {2*cycle + 4*slot + edge + ramp} {vdd} {2*cycle + 4*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 4*slot + cycle/2 + edge + ramp} 0 {2*cycle + 5*slot + edge} 0
+ {2*cycle + 5*slot + edge + ramp} {vdd} {2*cycle + 5*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 5*slot + cycle/2 + edge + ramp} 0 {2*cycle + 6*slot + edge} 0
+ {2*cycle + 6*slot + edge + ramp} {vdd} {2*cycle + 6*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 6*slot + cycle/2 + edge + ramp} 0 {2*cycle + 7*slot + edge} 0
+ {2*cycle + 7*slot + edge + ramp} {vdd} {2*cycle + 7*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 7*slot + cycle/2 + edge + ramp} 0 {2*cycle + 8*slot + edge} 0
+ {2*cycle + 8*slot + edge + ramp} {vdd} {2*cycle + 8*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 8*slot + cycle/2 + edge + ramp} 0 {2*cycle + 9*slot + edge} 0
+ {2*cycle + 9*slot + edge + ramp} {vdd} {2*cycle + 9*slot + cycle/2 + edge} {vdd}
+ {2*cycle + 9*slot + cycle/2 + edge + ramp} 0 {frame} 0) r=0
rstrobe strobe_source strobe 100

* DAC nodes
* Each side is the DAC's 4.7 pF behind its bottom-plate drivers and the bank's 4.7 pF behind its
* share switches. The levels follow an ideal search of 0.34 of full scale, then of full scale:
* shared half a cycle into the frame, stepped half a slot after each strobe, back to vref after
* the tenth. The two frames repeat.
vdac_p dac_p_source 0 pwl(0 {vref} {cycle/2 + edge} {vref}
+ {cycle/2 + edge + ramp} {middle + (87.04*(1 + sign) - 87.04*(1 - sign))/2*unit}
+ {2*cycle + 0.5*slot + edge} {middle + (87.04*(1 + sign) - 87.04*(1 - sign))/2*unit}
+ {2*cycle + 0.5*slot + edge + ramp} {middle + (-168.96*(1 + sign) - 87.04*(1 - sign))/2*unit}
+ {2*cycle + 1.5*slot + edge} {middle + (-168.96*(1 + sign) - 87.04*(1 - sign))/2*unit}
+ {2*cycle + 1.5*slot + edge + ramp} {middle + (-168.96*(1 + sign) - 215.04*(1 - sign))/2*unit}
+ {2*cycle + 2.5*slot + edge} {middle + (-168.96*(1 + sign) - 215.04*(1 - sign))/2*unit}
+ {2*cycle + 2.5*slot + edge + ramp} {middle + (-232.96*(1 + sign) - 215.04*(1 - sign))/2*unit}
+ {2*cycle + 3.5*slot + edge} {middle + (-232.96*(1 + sign) - 215.04*(1 - sign))/2*unit}
+ {2*cycle + 3.5*slot + edge + ramp} {middle + (-232.96*(1 + sign) - 247.04*(1 - sign))/2*unit}
+ {2*cycle + 4.5*slot + edge} {middle + (-232.96*(1 + sign) - 247.04*(1 - sign))/2*unit}
+ {2*cycle + 4.5*slot + edge + ramp} {middle + (-248.96*(1 + sign) - 247.04*(1 - sign))/2*unit}
+ {2*cycle + 5.5*slot + edge} {middle + (-248.96*(1 + sign) - 247.04*(1 - sign))/2*unit}
+ {2*cycle + 5.5*slot + edge + ramp} {middle + (-248.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 6.5*slot + edge} {middle + (-248.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 6.5*slot + edge + ramp} {middle + (-252.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 7.5*slot + edge} {middle + (-252.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 7.5*slot + edge + ramp} {middle + (-254.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 8.5*slot + edge} {middle + (-254.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 8.5*slot + edge + ramp} {middle + (-255.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 9.5*slot + edge} {middle + (-255.96*(1 + sign) - 255.04*(1 - sign))/2*unit}
+ {2*cycle + 9.5*slot + edge + ramp} {vref} {frame + cycle/2 + edge} {vref}
+ {frame + cycle/2 + edge + ramp} {middle + (256*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 0.5*slot + edge} {middle + (256*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 0.5*slot + edge + ramp} {middle + (0*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 1.5*slot + edge} {middle + (0*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 1.5*slot + edge + ramp} {middle + (-128*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 2.5*slot + edge} {middle + (-128*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 2.5*slot + edge + ramp} {middle + (-192*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 3.5*slot + edge} {middle + (-192*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 3.5*slot + edge + ramp} {middle + (-224*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 4.5*slot + edge} {middle + (-224*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 4.5*slot + edge + ramp} {middle + (-240*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 5.5*slot + edge} {middle + (-240*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 5.5*slot + edge + ramp} {middle + (-248*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 6.5*slot + edge} {middle + (-248*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 6.5*slot + edge + ramp} {middle + (-252*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 7.5*slot + edge} {middle + (-252*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 7.5*slot + edge + ramp} {middle + (-254*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 8.5*slot + edge} {middle + (-254*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 8.5*slot + edge + ramp} {middle + (-255*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 9.5*slot + edge} {middle + (-255*(1 + sign) - 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 9.5*slot + edge + ramp} {vref} {2*frame} {vref}) r=0
vdac_n dac_n_source 0 pwl(0 {vref} {cycle/2 + edge} {vref}
+ {cycle/2 + edge + ramp} {middle + (-87.04*(1 + sign) + 87.04*(1 - sign))/2*unit}
+ {2*cycle + 0.5*slot + edge} {middle + (-87.04*(1 + sign) + 87.04*(1 - sign))/2*unit}
+ {2*cycle + 0.5*slot + edge + ramp} {middle + (-87.04*(1 + sign) - 168.96*(1 - sign))/2*unit}
+ {2*cycle + 1.5*slot + edge} {middle + (-87.04*(1 + sign) - 168.96*(1 - sign))/2*unit}
+ {2*cycle + 1.5*slot + edge + ramp} {middle + (-215.04*(1 + sign) - 168.96*(1 - sign))/2*unit}
+ {2*cycle + 2.5*slot + edge} {middle + (-215.04*(1 + sign) - 168.96*(1 - sign))/2*unit}
+ {2*cycle + 2.5*slot + edge + ramp} {middle + (-215.04*(1 + sign) - 232.96*(1 - sign))/2*unit}
+ {2*cycle + 3.5*slot + edge} {middle + (-215.04*(1 + sign) - 232.96*(1 - sign))/2*unit}
+ {2*cycle + 3.5*slot + edge + ramp} {middle + (-247.04*(1 + sign) - 232.96*(1 - sign))/2*unit}
+ {2*cycle + 4.5*slot + edge} {middle + (-247.04*(1 + sign) - 232.96*(1 - sign))/2*unit}
+ {2*cycle + 4.5*slot + edge + ramp} {middle + (-247.04*(1 + sign) - 248.96*(1 - sign))/2*unit}
+ {2*cycle + 5.5*slot + edge} {middle + (-247.04*(1 + sign) - 248.96*(1 - sign))/2*unit}
+ {2*cycle + 5.5*slot + edge + ramp} {middle + (-255.04*(1 + sign) - 248.96*(1 - sign))/2*unit}
+ {2*cycle + 6.5*slot + edge} {middle + (-255.04*(1 + sign) - 248.96*(1 - sign))/2*unit}
+ {2*cycle + 6.5*slot + edge + ramp} {middle + (-255.04*(1 + sign) - 252.96*(1 - sign))/2*unit}
+ {2*cycle + 7.5*slot + edge} {middle + (-255.04*(1 + sign) - 252.96*(1 - sign))/2*unit}
+ {2*cycle + 7.5*slot + edge + ramp} {middle + (-255.04*(1 + sign) - 254.96*(1 - sign))/2*unit}
+ {2*cycle + 8.5*slot + edge} {middle + (-255.04*(1 + sign) - 254.96*(1 - sign))/2*unit}
+ {2*cycle + 8.5*slot + edge + ramp} {middle + (-255.04*(1 + sign) - 255.96*(1 - sign))/2*unit}
+ {2*cycle + 9.5*slot + edge} {middle + (-255.04*(1 + sign) - 255.96*(1 - sign))/2*unit}
+ {2*cycle + 9.5*slot + edge + ramp} {vref} {frame + cycle/2 + edge} {vref}
+ {frame + cycle/2 + edge + ramp} {middle + (-256*(1 + sign) + 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 0.5*slot + edge} {middle + (-256*(1 + sign) + 256*(1 - sign))/2*unit}
+ {frame + 2*cycle + 0.5*slot + edge + ramp} {middle + (-256*(1 + sign) + 0*(1 - sign))/2*unit}
+ {frame + 2*cycle + 1.5*slot + edge} {middle + (-256*(1 + sign) + 0*(1 - sign))/2*unit}
+ {frame + 2*cycle + 1.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 128*(1 - sign))/2*unit}
+ {frame + 2*cycle + 2.5*slot + edge} {middle + (-256*(1 + sign) - 128*(1 - sign))/2*unit}
+ {frame + 2*cycle + 2.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 192*(1 - sign))/2*unit}
+ {frame + 2*cycle + 3.5*slot + edge} {middle + (-256*(1 + sign) - 192*(1 - sign))/2*unit}
+ {frame + 2*cycle + 3.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 224*(1 - sign))/2*unit}
+ {frame + 2*cycle + 4.5*slot + edge} {middle + (-256*(1 + sign) - 224*(1 - sign))/2*unit}
+ {frame + 2*cycle + 4.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 240*(1 - sign))/2*unit}
+ {frame + 2*cycle + 5.5*slot + edge} {middle + (-256*(1 + sign) - 240*(1 - sign))/2*unit}
+ {frame + 2*cycle + 5.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 248*(1 - sign))/2*unit}
+ {frame + 2*cycle + 6.5*slot + edge} {middle + (-256*(1 + sign) - 248*(1 - sign))/2*unit}
+ {frame + 2*cycle + 6.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 252*(1 - sign))/2*unit}
+ {frame + 2*cycle + 7.5*slot + edge} {middle + (-256*(1 + sign) - 252*(1 - sign))/2*unit}
+ {frame + 2*cycle + 7.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 254*(1 - sign))/2*unit}
+ {frame + 2*cycle + 8.5*slot + edge} {middle + (-256*(1 + sign) - 254*(1 - sign))/2*unit}
+ {frame + 2*cycle + 8.5*slot + edge + ramp} {middle + (-256*(1 + sign) - 255*(1 - sign))/2*unit}
+ {frame + 2*cycle + 9.5*slot + edge} {middle + (-256*(1 + sign) - 255*(1 - sign))/2*unit}
+ {frame + 2*cycle + 9.5*slot + edge + ramp} {vref} {2*frame} {vref}) r=0
rdac_p dac_p_source dacp 500
rdac_n dac_n_source dacn 500
cdac_p dacp 0 4.7p
cdac_n dacn 0 4.7p
rshare_p dacp bank_p 500
rshare_n dacn bank_n 500
cbank_p bank_p 0 4.72p
cbank_n bank_n 0 4.72p

* trim code
* A new code each frame at the clock edge, 32 with the half step then 31 for sign = 1, 63 then 0
* with the half step for sign = -1, so that every cell switches both ways.
vt5 t5_source 0 pwl(0 0 {edge} 0 {edge + ramp} {vdd} {frame + edge} {vdd} {frame + edge + ramp} 0
+ {2*frame} 0) r=0
vt4 t4_source 0 pwl(0 {vdd*(1 + sign)/2} {edge} {vdd*(1 + sign)/2} {edge + ramp} {vdd*(1 - sign)/2}
+ {frame + edge} {vdd*(1 - sign)/2} {frame + edge + ramp} {vdd*(1 + sign)/2}
+ {2*frame} {vdd*(1 + sign)/2}) r=0
vt3 t3_source 0 pwl(0 {vdd*(1 + sign)/2} {edge} {vdd*(1 + sign)/2} {edge + ramp} {vdd*(1 - sign)/2}
+ {frame + edge} {vdd*(1 - sign)/2} {frame + edge + ramp} {vdd*(1 + sign)/2}
+ {2*frame} {vdd*(1 + sign)/2}) r=0
vt2 t2_source 0 pwl(0 {vdd*(1 + sign)/2} {edge} {vdd*(1 + sign)/2} {edge + ramp} {vdd*(1 - sign)/2}
+ {frame + edge} {vdd*(1 - sign)/2} {frame + edge + ramp} {vdd*(1 + sign)/2}
+ {2*frame} {vdd*(1 + sign)/2}) r=0
vt1 t1_source 0 pwl(0 {vdd*(1 + sign)/2} {edge} {vdd*(1 + sign)/2} {edge + ramp} {vdd*(1 - sign)/2}
+ {frame + edge} {vdd*(1 - sign)/2} {frame + edge + ramp} {vdd*(1 + sign)/2}
+ {2*frame} {vdd*(1 + sign)/2}) r=0
vt0 t0_source 0 pwl(0 {vdd*(1 + sign)/2} {edge} {vdd*(1 + sign)/2} {edge + ramp} {vdd*(1 - sign)/2}
+ {frame + edge} {vdd*(1 - sign)/2} {frame + edge + ramp} {vdd*(1 + sign)/2}
+ {2*frame} {vdd*(1 + sign)/2}) r=0
vhalf half_source 0 pwl(0 {vdd*(1 - sign)/2} {edge} {vdd*(1 - sign)/2}
+ {edge + ramp} {vdd*(1 + sign)/2} {frame + edge} {vdd*(1 + sign)/2}
+ {frame + edge + ramp} {vdd*(1 - sign)/2} {2*frame} {vdd*(1 - sign)/2}) r=0
rt5 t5_source t5 100
rt4 t4_source t4 100
rt3 t3_source t3 100
rt2 t2_source t2 100
rt1 t1_source t1 100
rt0 t0_source t0 100
rhalf half_source half 100
Xdrive_t5 t5 trim5 trim5_b vdd 0 switch_driver
Xdrive_t4 t4 trim4 trim4_b vdd 0 switch_driver
Xdrive_t3 t3 trim3 trim3_b vdd 0 switch_driver
Xdrive_t2 t2 trim2 trim2_b vdd 0 switch_driver
Xdrive_t1 t1 trim1 trim1_b vdd 0 switch_driver
Xdrive_t0 t0 trim0 trim0_b vdd 0 switch_driver
Xdrive_half half trim_half trim_half_b vdd 0 switch_driver

* comparator and the sequencer's input
Xcomparator dacp dacn strobe trim5 trim4 trim3 trim2 trim1 trim0 trim_half dec vbn vdd 0
+ comparator_trimmed
cdec dec 0 5f

.option method=gear

* starting levels
* The SR latch starts from dec = 0, as it would hold after a decision that did not resolve.
.ic v(dacp)={vref} v(dacn)={vref} v(bank_p)={vref} v(bank_n)={vref}
.ic v(xcomparator.xcomparator.q)=0 v(xcomparator.xcomparator.qb)={vdd}
