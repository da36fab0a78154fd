* waksar bias: tail reference from vref and the common-mode divider
.subckt bias vref vbn vcm vdd vss

* reference current
* About 10 uA from vref through 80 um of high-resistance poly into the diode. The comparator tail
* is ten of these diodes in parallel.
Xreference_a vref reference_mid vss sky130_fd_pr__res_high_po w=0.69 l=40
Xreference_b reference_mid vbn vss sky130_fd_pr__res_high_po w=0.69 l=40
Xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdecouple vbn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Cwire_vbn vbn vss 5f

* common-mode divider
* Four equal segments, vcm one segment below vref. Its source resistance is about 19 kohm.
Xdivider_a vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=53
Xdivider_b vcm divider_1 vss sky130_fd_pr__res_high_po w=0.69 l=53
Xdivider_c divider_1 divider_2 vss sky130_fd_pr__res_high_po w=0.69 l=53
Xdivider_d divider_2 vss vss sky130_fd_pr__res_high_po w=0.69 l=53
.ends bias
