* DAC bottom-plate inverter between vref and vss, sized per bit by wn and wp
.subckt dac_driver in out vref vss wn=3 wp=12

* The PMOS well sits at vref, its own source, to avoid body effect. With in at vdd its gate is
* up to 0.8 V above the source, which only turns it off harder.
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vref vref sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_driver
