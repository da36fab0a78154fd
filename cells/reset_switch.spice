* DAC top-plate reset to vref
.subckt reset_switch node vref on onb vdd vss

* The PMOS does the work at 1.2 V. It is a standard-Vt device, because off, with its gate at vdd
* and the node up to 1.35 V, a low-Vt one passes 2 nA at 125 C and 1.62 V. The small NMOS only
* balances part of its channel charge.
Xp node onb vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn node on vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends reset_switch
