* DAC top-plate reset to vref
.subckt reset_switch node vref on onb vdd vss

* The PMOS does the work at 1.2 V. The small NMOS only balances part of its channel charge.
Xp node onb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn node on vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends reset_switch
