waksar linearity: nine DC inputs over 90% of full scale, code and final DAC-node residue
* The converter starts from the stored centre code, which the check keeps on the nominal circuit,
* and the script fails if READY comes later than that. Frame c0 starts at 113.75 ns. Input j is
* held through frame 3 + j and converted in frame 4 + j.
.param enable_time=50n
.param frame0=113.75n
.param level_start={frame0 + 3u + 5n}
.param trim_load_level=1 stored_code=32 second_code=32 code_change=1
.csparam supply={vdd}
.csparam stored={stored_code}
.param span={0.9 * vref}
.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice
.include $ROOT/netlist/comparator_trimmed.spice
.include $ROOT/netlist/waksar_core.spice
.include $ROOT/netlist/sequencer.spice
.include $ROOT/netlist/waksar.spice
.include $ROOT/benches/include/converter.sp

* enable, rising between clock edges
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1n} {vdd})

* per side, input j is vicm + (j - 4) * span / 8, stepping at the start of each frame
Vinput_p input_p_source 0 pwl(0 {vicm - span / 2}
+ {level_start + 1u} {vicm - span / 2} {level_start + 1u + 1n} {vicm - 3 * span / 8}
+ {level_start + 2u} {vicm - 3 * span / 8} {level_start + 2u + 1n} {vicm - span / 4}
+ {level_start + 3u} {vicm - span / 4} {level_start + 3u + 1n} {vicm - span / 8}
+ {level_start + 4u} {vicm - span / 8} {level_start + 4u + 1n} {vicm}
+ {level_start + 5u} {vicm} {level_start + 5u + 1n} {vicm + span / 8}
+ {level_start + 6u} {vicm + span / 8} {level_start + 6u + 1n} {vicm + span / 4}
+ {level_start + 7u} {vicm + span / 4} {level_start + 7u + 1n} {vicm + 3 * span / 8}
+ {level_start + 8u} {vicm + 3 * span / 8} {level_start + 8u + 1n} {vicm + span / 2})
Einput_n input_n_source 0 vol={2 * vicm} - v(input_p_source)

* KLU and a 5 ns step limit, as in the convert bench
.option klu
.tran 1n 12.9u 0 5n
.control
set num_threads=1
save v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xadc.xcore.dacp) v(xadc.xcore.dacn) v(en) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
wrdata linearity.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(xadc.xcore.dacp,xadc.xcore.dacn)

* READY and the trim code it came with
let threshold = supply / 2
meas tran enable_rise when v(en)=$&threshold rise=1
meas tran ready_rise when v(ready)=$&threshold rise=1
let ready_us = (ready_rise - enable_rise) * 1e6
echo $&ready_us > ready.txt
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim$bit) at=12.5u
  let trim_code = 2 * trim_code + (trim_level gt threshold)
end
echo $&trim_code >> ready.txt
echo $&stored >> ready.txt
.endc
.end
