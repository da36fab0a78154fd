waksar convert: whole converter with its sequencer, five DC levels with a 1 MHz interferer
* Frame c0 of calibration starts at the clock edge at 113.75 ns, three edges after enable.
* Bank B samples in frame 5 and converts in frame 6, the first after READY, so level j is
* applied through frame 5 + j and its code is flagged at cycle 22 of frame 6 + j.
.param enable_time=50n
.param frame0=113.75n
.param level_start={frame0 + 5u + 5n}
.param half_scale={vref}
.param tone_peak=0.1
.csparam supply={vdd}
.csparam reference={vref}
.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice
.include $ROOT/netlist/comparator_trimmed.spice
.include $ROOT/netlist/waksar_core.spice
.include $ROOT/netlist/sequencer.spice
.include $ROOT/netlist/waksar.spice
.include $ROOT/benches/include/converter.sp

* enable, rising between clock edges
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1n} {vdd})

* levels step in cycle 0, when no capacitor tracks
Vlevel_p level_p 0 pwl(0 {vicm - 0.4 * half_scale}
+ {level_start} {vicm - 0.4 * half_scale} {level_start + 1n} {vicm - 0.4 * half_scale}
+ {level_start + 1u} {vicm - 0.4 * half_scale} {level_start + 1u + 1n} {vicm - 0.2 * half_scale}
+ {level_start + 2u} {vicm - 0.2 * half_scale} {level_start + 2u + 1n} {vicm}
+ {level_start + 3u} {vicm} {level_start + 3u + 1n} {vicm + 0.2 * half_scale}
+ {level_start + 4u} {vicm + 0.2 * half_scale} {level_start + 4u + 1n} {vicm + 0.4 * half_scale})
Vlevel_n level_n 0 pwl(0 {vicm + 0.4 * half_scale}
+ {level_start} {vicm + 0.4 * half_scale} {level_start + 1n} {vicm + 0.4 * half_scale}
+ {level_start + 1u} {vicm + 0.4 * half_scale} {level_start + 1u + 1n} {vicm + 0.2 * half_scale}
+ {level_start + 2u} {vicm + 0.2 * half_scale} {level_start + 2u + 1n} {vicm}
+ {level_start + 3u} {vicm} {level_start + 3u + 1n} {vicm - 0.2 * half_scale}
+ {level_start + 4u} {vicm - 0.2 * half_scale} {level_start + 4u + 1n} {vicm - 0.4 * half_scale})

* interferer, 0.2 V peak differential, in antiphase on the two sides
Vtone_p input_p_source level_p sin(0 {tone_peak} 1Meg 0 0 20)
Vtone_n input_n_source level_n sin(0 {-tone_peak} 1Meg 0 0 20)

.tran 1n 10.9u
.control
set num_threads=1
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dvalid) v(ready) i(vsupply) i(vreference)
run
wrdata convert.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* power over the five conversion frames
meas tran supply_current avg i(vsupply) from=6.11375u to=10.11375u
meas tran reference_current avg i(vreference) from=6.11375u to=10.11375u
let analog_power_mw = -1e3 * (supply_current * supply + reference_current * reference)

echo $&analog_power_mw > analog_power.txt
.endc
.end
