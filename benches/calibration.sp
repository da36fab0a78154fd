waksar calibration: start-up offset search, then the 511/512 transition bracketed on each bank
* The transistors are noiseless in a transient, so this bench shows the search on mismatch
* alone. The effect of comparator noise on the vote is covered by the logic bench and the model.
* Frame c0 starts at 113.75 ns. Bank B samples frames 5 and 7, bank A frames 6 and 8, and each
* bank sees -0.75 LSB once and +0.75 LSB once.
.param enable_time=50n
.param frame0=113.75n
.param level_start={frame0 + 5u + 5n}
.param lsb={2 * vref / 1024}
* full search, as after a first power-up
.param trim_load_level=0 stored_code=0 second_code=0 code_change=1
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

Vinput_p input_p_source 0 pwl(0 {vicm - 0.375 * lsb}
+ {level_start + 2u} {vicm - 0.375 * lsb} {level_start + 2u + 1n} {vicm + 0.375 * lsb})
Vinput_n input_n_source 0 pwl(0 {vicm + 0.375 * lsb}
+ {level_start + 2u} {vicm + 0.375 * lsb} {level_start + 2u + 1n} {vicm - 0.375 * lsb})

* KLU and a 5 ns step limit, as in the convert bench
.option klu
.tran 1n 9.9u 0 5n
.control
set num_threads=1
let threshold = supply / 2
save v(en) v(ready) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xadc.xcore.dacp) v(xadc.xcore.dacn)
run
wrdata calibration.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0)

meas tran enable_rise when v(en)=$&threshold rise=1
meas tran ready_rise when v(ready)=$&threshold rise=1
let time_us = (ready_rise - enable_rise) * 1e6
print time_us

* trim code and the shared node during the search
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim$bit) at=6.5u
  let trim_code = 2 * trim_code + (trim_level gt threshold)
end
print trim_code
let search_difference = v(xadc.xcore.dacp) - v(xadc.xcore.dacn)
meas tran search_node avg search_difference from=1.3u to=4.5u
let search_node_uv = 1e6 * search_node
print search_node_uv
.endc
.end
