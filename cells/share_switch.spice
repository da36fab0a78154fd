* Transmission gate from a bank capacitor's top plate to its DAC node
.subckt share_switch plate node on onb vdd vss

* Low-Vt devices of 8 um each. Near 0.9 V at slow_cold both halves have little overdrive, and
* this width keeps four in parallel under 1 kohm there. Off, the gates sit at vss and vdd,
* outside the 0.3 to 1.5 V plate range, so both devices stay reverse-biased while holding.
Xn plate on node vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp plate onb node vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* an eighth of the bank's share lines
Con_wire on vss 6f
Conb_wire onb vss 6f
.ends share_switch
