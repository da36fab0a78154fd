* waksar comparator trim: two complementary binary arrays of switched unit cells
.subckt trim_bank outp outn t5 t4 t3 t2 t1 t0 half vdd vss

* One cell is a unit MIM from the output to a bottom node with three units from there to vss.
* Its switch grounds the bottom node. On, the cell adds one unit, off, three quarters of one,
* so a cell moves the output by a quarter unit. A code step moves one cell on each side, and
* the half-step element is one more cell on the n side. Every weight is made of whole cells so
* the ratios hold at every corner.

* complements for the n side
Xinvert5_n t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert5_p t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvert4_n t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert4_p t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvert3_n t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert3_p t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvert2_n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert2_p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvert1_n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert1_p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvert0_n t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvert0_p t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fixed load
* Sets the step together with the cells.
Xload_p_0 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_p_1 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_p_2 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_p_3 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_p_4 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_n_0 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_n_1 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_n_2 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_n_3 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xload_n_4 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side, bit 5
Xseries_p_bit5_0 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_1 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_2 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_3 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_4 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_5 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_6 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_7 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_8 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_9 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_10 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_11 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_12 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_13 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_14 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_15 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_16 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_17 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_18 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_19 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_20 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_21 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_22 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_23 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_24 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_25 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_26 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_27 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_28 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_29 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_30 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit5_31 outp bottom_p_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_0 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_1 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_2 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_3 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_4 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_5 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_6 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_7 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_8 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_9 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_10 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_11 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_12 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_13 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_14 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_15 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_16 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_17 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_18 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_19 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_20 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_21 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_22 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_23 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_24 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_25 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_26 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_27 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_28 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_29 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_30 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_31 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_32 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_33 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_34 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_35 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_36 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_37 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_38 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_39 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_40 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_41 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_42 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_43 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_44 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_45 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_46 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_47 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_48 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_49 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_50 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_51 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_52 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_53 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_54 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_55 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_56 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_57 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_58 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_59 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_60 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_61 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_62 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_63 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_64 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_65 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_66 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_67 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_68 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_69 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_70 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_71 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_72 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_73 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_74 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_75 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_76 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_77 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_78 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_79 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_80 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_81 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_82 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_83 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_84 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_85 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_86 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_87 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_88 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_89 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_90 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_91 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_92 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_93 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_94 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit5_95 bottom_p_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit5 bottom_p_bit5 t5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
Cwire_p_bit5 bottom_p_bit5 vss 38.4f

* p side, bit 4
Xseries_p_bit4_0 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_1 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_2 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_3 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_4 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_5 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_6 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_7 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_8 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_9 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_10 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_11 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_12 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_13 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_14 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit4_15 outp bottom_p_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_0 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_1 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_2 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_3 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_4 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_5 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_6 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_7 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_8 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_9 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_10 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_11 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_12 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_13 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_14 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_15 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_16 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_17 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_18 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_19 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_20 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_21 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_22 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_23 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_24 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_25 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_26 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_27 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_28 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_29 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_30 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_31 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_32 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_33 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_34 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_35 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_36 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_37 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_38 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_39 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_40 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_41 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_42 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_43 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_44 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_45 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_46 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit4_47 bottom_p_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit4 bottom_p_bit4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Cwire_p_bit4 bottom_p_bit4 vss 19.2f

* p side, bit 3
Xseries_p_bit3_0 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_1 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_2 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_3 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_4 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_5 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_6 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit3_7 outp bottom_p_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_0 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_1 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_2 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_3 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_4 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_5 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_6 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_7 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_8 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_9 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_10 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_11 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_12 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_13 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_14 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_15 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_16 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_17 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_18 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_19 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_20 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_21 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_22 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit3_23 bottom_p_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit3 bottom_p_bit3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cwire_p_bit3 bottom_p_bit3 vss 9.6f

* p side, bit 2
Xseries_p_bit2_0 outp bottom_p_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit2_1 outp bottom_p_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit2_2 outp bottom_p_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit2_3 outp bottom_p_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_0 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_1 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_2 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_3 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_4 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_5 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_6 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_7 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_8 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_9 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_10 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit2_11 bottom_p_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit2 bottom_p_bit2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwire_p_bit2 bottom_p_bit2 vss 4.8f

* p side, bit 1
Xseries_p_bit1_0 outp bottom_p_bit1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_p_bit1_1 outp bottom_p_bit1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_0 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_1 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_2 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_3 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_4 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit1_5 bottom_p_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit1 bottom_p_bit1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwire_p_bit1 bottom_p_bit1 vss 2.4f

* p side, bit 0
Xseries_p_bit0_0 outp bottom_p_bit0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit0_0 bottom_p_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit0_1 bottom_p_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_bit0_2 bottom_p_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_bit0 bottom_p_bit0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire_p_bit0 bottom_p_bit0 vss 1.2f

* n side, bit 5
Xseries_n_bit5_0 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_1 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_2 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_3 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_4 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_5 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_6 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_7 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_8 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_9 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_10 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_11 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_12 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_13 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_14 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_15 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_16 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_17 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_18 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_19 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_20 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_21 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_22 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_23 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_24 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_25 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_26 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_27 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_28 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_29 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_30 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit5_31 outn bottom_n_bit5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_0 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_1 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_2 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_3 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_4 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_5 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_6 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_7 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_8 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_9 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_10 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_11 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_12 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_13 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_14 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_15 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_16 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_17 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_18 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_19 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_20 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_21 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_22 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_23 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_24 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_25 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_26 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_27 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_28 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_29 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_30 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_31 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_32 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_33 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_34 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_35 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_36 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_37 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_38 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_39 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_40 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_41 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_42 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_43 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_44 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_45 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_46 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_47 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_48 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_49 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_50 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_51 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_52 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_53 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_54 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_55 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_56 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_57 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_58 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_59 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_60 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_61 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_62 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_63 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_64 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_65 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_66 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_67 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_68 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_69 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_70 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_71 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_72 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_73 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_74 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_75 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_76 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_77 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_78 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_79 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_80 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_81 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_82 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_83 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_84 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_85 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_86 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_87 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_88 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_89 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_90 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_91 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_92 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_93 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_94 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit5_95 bottom_n_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit5 bottom_n_bit5 t5_b vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
Cwire_n_bit5 bottom_n_bit5 vss 38.4f

* n side, bit 4
Xseries_n_bit4_0 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_1 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_2 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_3 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_4 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_5 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_6 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_7 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_8 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_9 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_10 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_11 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_12 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_13 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_14 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit4_15 outn bottom_n_bit4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_0 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_1 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_2 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_3 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_4 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_5 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_6 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_7 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_8 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_9 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_10 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_11 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_12 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_13 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_14 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_15 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_16 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_17 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_18 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_19 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_20 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_21 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_22 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_23 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_24 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_25 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_26 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_27 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_28 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_29 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_30 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_31 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_32 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_33 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_34 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_35 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_36 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_37 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_38 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_39 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_40 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_41 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_42 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_43 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_44 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_45 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_46 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit4_47 bottom_n_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit4 bottom_n_bit4 t4_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Cwire_n_bit4 bottom_n_bit4 vss 19.2f

* n side, bit 3
Xseries_n_bit3_0 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_1 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_2 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_3 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_4 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_5 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_6 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit3_7 outn bottom_n_bit3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_0 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_1 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_2 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_3 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_4 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_5 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_6 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_7 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_8 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_9 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_10 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_11 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_12 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_13 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_14 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_15 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_16 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_17 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_18 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_19 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_20 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_21 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_22 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit3_23 bottom_n_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit3 bottom_n_bit3 t3_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cwire_n_bit3 bottom_n_bit3 vss 9.6f

* n side, bit 2
Xseries_n_bit2_0 outn bottom_n_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit2_1 outn bottom_n_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit2_2 outn bottom_n_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit2_3 outn bottom_n_bit2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_0 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_1 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_2 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_3 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_4 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_5 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_6 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_7 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_8 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_9 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_10 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit2_11 bottom_n_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit2 bottom_n_bit2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwire_n_bit2 bottom_n_bit2 vss 4.8f

* n side, bit 1
Xseries_n_bit1_0 outn bottom_n_bit1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xseries_n_bit1_1 outn bottom_n_bit1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_0 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_1 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_2 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_3 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_4 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit1_5 bottom_n_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit1 bottom_n_bit1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwire_n_bit1 bottom_n_bit1 vss 2.4f

* n side, bit 0
Xseries_n_bit0_0 outn bottom_n_bit0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit0_0 bottom_n_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit0_1 bottom_n_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_bit0_2 bottom_n_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_bit0 bottom_n_bit0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire_n_bit0 bottom_n_bit0 vss 1.2f

* half step, and its dummy on the p side
Xseries_n_half_0 outn bottom_n_half sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_half_0 bottom_n_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_half_1 bottom_n_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_n_half_2 bottom_n_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_n_half bottom_n_half half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire_n_half bottom_n_half vss 1.2f
Xseries_p_half_0 outp bottom_p_half sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_half_0 bottom_p_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_half_1 bottom_p_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshunt_p_half_2 bottom_p_half vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xswitch_p_half bottom_p_half vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire_p_half bottom_p_half vss 1.2f
.ends trim_bank
