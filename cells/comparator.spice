* waksar comparator: diode-loaded preamp released by the strobe, StrongARM latch, NAND SR latch
.subckt comparator inp inn strobe outp outn dec vbn vdd vss

* strobe buffers
Xstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* The release falls, and the preamp starts its precharge, through a narrow pull-down. A fast fall
* kicked the delay device's starved source 0.13 V below ground through its gate.
Xrelease_n release strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrelease_p release strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* preamp
* The outputs are held at vdd while the strobe is low and fall at the tail current once it rises.
* The latch fires while they are still slewing, so the trim capacitance and the pair's gm act on the
* same ramp. The loads mostly set the level the outputs settle to after the decision.
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=8.7 as=8.7 pd=14 ps=14
Xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=8.7 as=8.7 pd=14 ps=14
Xload_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xreset_p outp release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset_n outn release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset_eq outp release outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_p outp vss 10f
Cwire_n outn vss 10f

* latch clock delay
* The delay node is discharged by a copy of the tail bias, so the latch fires 1.2 to 2 preamp time
* constants after release over the corners. Its first inverter has a low-Vt PMOS and trips early in
* that fall. With a standard PMOS it tripped near 0.5 V at slow_cold and the delay spread 2.4 times
* between corners. The reset edge is not starved.
* The tail takes clock, and the latch's reset devices take clock_late, two inverters on. The tail
* then draws current through the reset devices before they let go, and the nodes are already
* falling when the gates' last rise and the channels' charge reach them. Released together, a
* fast edge lifted all four nodes 0.09 to 0.13 V past the supply.
Xdelay_p delay release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_n delay release starve vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstarve starve vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_c delay vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
Cwire_delay delay vss 2f
Xclock1_n clock delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xclock1_p clock delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xclock2_n clock2 clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xclock2_p clock2 clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* About 60 fF on clock_late slows its rise to 0.7 ns and its fall to 0.2 ns at ff, cold, and keeps
* clock2's edge from lifting it.
Xclock3_n clock_late clock2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock3_p clock_late clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_load clock_late vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* strongarm latch
* The long tail spreads integration over about 1 ns. With a short tail the latch resolved within
* 50 ps and a transient with 50 ps or coarser steps returned wrong decisions.
Xsa_tail sa_tail clock vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsa_in_p int_n outp sa_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa_in_n int_p outn sa_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa_nx_p latch_n latch_p int_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_nx_n latch_p latch_n int_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_px_p latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_px_n latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_rl_p latch_n clock_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_rl_n latch_p clock_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_ri_p int_n clock_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_ri_n int_p clock_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The equaliser feeds the rising node from the high one at reset. Without it the rising node
* lifted the high one through the cross-coupled gates to 2.13 V while only its reset device held it.
Xsa_eq latch_p clock_late latch_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_lp latch_p vss 2f
Cwire_ln latch_n vss 2f

* latch output buffers
* The SR latch must not load the latch nodes directly. Its input capacitance depends on the held
* state and gave about 1 mV of hysteresis at the comparator input.
Xset_buffer1_n set_b1 latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xset_buffer1_p set_b1 latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_buffer1_n reset_b1 latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset_buffer1_p reset_b1 latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* About 100 fF on set_b and reset_b slows their edges to 0.7 to 1.2 ns at ff, cold, which the SR
* latch has time for. Their 60 ps edges lifted q and qb 70 mV past the supply through its gates.
Xset_buffer2_n set_b set_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xset_buffer2_p set_b set_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_buffer2_n reset_b reset_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset_buffer2_p reset_b reset_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_load set_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xreset_load reset_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sr latch
* Each NAND's hold device pulls its stack node to the supply whenever the lower device is off, so
* the node follows q (qb). Left floating, it was kicked as far as -0.34 V by the falling qb after
* a flip and held there under a high q, up to 2.33 V across the upper device until the next reset.
Xset_n1 q set_b set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_n2 set_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_hold set_mid qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_p1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_n1 qb reset_b reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_n2 reset_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_hold reset_mid q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_p1 qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffer and its dummy
Xdec_n dec qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdec_p dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xdummy_n dummy q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdummy_p dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends comparator
