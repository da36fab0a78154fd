* overstress: DAC bottom-plate drivers and top-plate reset on one DAC node

.param start=1.05

* supplies
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 50

* sequencer lines, 0.2 ns edges through the bridge's output resistance
vdp8 dp8_source 0 pwl(0 0 10n 0 10.2n {vdd} 110n {vdd} 110.2n 0)
vdp5 dp5_source 0 pwl(0 0 40n 0 40.2n {vdd} 110n {vdd} 110.2n 0)
vdp0 dp0_source 0 pwl(0 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0)
vrst rst_source 0 pwl(0 0 140n 0 140.2n {vdd} 170n {vdd} 170.2n 0)
rdp8 dp8_source dp8 100
rdp5 dp5_source dp5 100
rdp0 dp0_source dp0 100
rrst rst_source rst 100

* the largest, a middle and the smallest bit, as the front end drives them
Xdrive_dp8 dp8 dp8_on dp8_unused vdd 0 switch_driver
Xbottom_p8 dp8_on bottom8 vref 0 dac_driver wn=3 wp=12
Xdrive_dp5 dp5 dp5_on dp5_unused vdd 0 switch_driver
Xbottom_p5 dp5_on bottom5 vref 0 dac_driver wn=0.42 wp=1.5
Xdrive_dp0 dp0 dp0_on dp0_unused vdd 0 switch_driver
Xbottom_p0 dp0_on bottom0 vref 0 dac_driver wn=0.42 wp=0.42

* DAC node reset
Xdrive_reset rst reset_on reset_onb vdd 0 switch_driver
Xreset node vref reset_on reset_onb vdd 0 reset_switch

* 9.25 fF units: 256, 32 and 1 switched, the other 223 on vref, and the shared bank of 480
Cbit8 bottom8 node 2.368p
Cbit5 bottom5 node 0.296p
Cbit0 bottom0 node 9.25f
Crest node vref 2.063p
Cbank node 0 4.44p
Cplate8 bottom8 0 0.24p
Cplate5 bottom5 0 30f
Cplate0 bottom0 0 1f

.option method=gear
.ic v(node)={start} v(bottom8)={vref} v(bottom5)={vref} v(bottom0)={vref}
