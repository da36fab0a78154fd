waksar reenable: full scale held in bank B and on the input through a new search, then the offset bracket
* The transistors are noiseless in a transient, as in the calibration bench. The first start
* checks and keeps the stored centre code, and the second checks the never-written code 63,
* throws it away and runs the full search. Frame c0 of the first calibration starts at 113.75 ns.
* Bank B converts full scale in frame 4 and samples it again in frame 5, while bank A converts.
* EN falls at cycle 28 of frame 5, TRIM_IN turns to 63 a cycle later and EN rises three cycles
* after its fall, so frame c0 of the second calibration starts at 6.17625 us. The input stays at
* full scale through that check and search. Bank B then samples frames 6 and 8 of the new count
* and bank A frames 7 and 9, and each bank sees -0.75 LSB once and +0.75 LSB once.
.param enable_time=50n
.param frame0=113.75n
.param disable_time={frame0 + 5u + 28 * 31.25n + 10n}
.param reenable_time={disable_time + 3 * 31.25n}
.param second_frame0={reenable_time + 83.75n}
.param level_start={second_frame0 + 6u + 5n}
.param lsb={2 * vref / 1024}
.param trim_load_level=1 stored_code=32 second_code=63 code_change={disable_time + 31.25n}
.csparam supply={vdd}
.csparam reference={vref}
.csparam second_start={second_frame0}
.csparam stored={stored_code}
.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice
.include $ROOT/netlist/comparator_trimmed.spice
.include $ROOT/netlist/waksar_core.spice
.include $ROOT/netlist/sequencer.spice
.include $ROOT/netlist/waksar.spice
.include $ROOT/benches/include/converter.sp

* enable, falling and rising again 10 ns after a clock edge
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1n} {vdd}
+ {disable_time} {vdd} {disable_time + 1n} 0 {reenable_time} 0 {reenable_time + 1n} {vdd})

* full scale until the second search is over, then -0.75 LSB and +0.75 LSB for two frames each
Vinput_p input_p_source 0 pwl(0 {vicm + vref / 2}
+ {level_start} {vicm + vref / 2} {level_start + 1n} {vicm - 0.375 * lsb}
+ {level_start + 2u} {vicm - 0.375 * lsb} {level_start + 2u + 1n} {vicm + 0.375 * lsb})
Vinput_n input_n_source 0 pwl(0 {vicm - vref / 2}
+ {level_start} {vicm - vref / 2} {level_start + 1n} {vicm + 0.375 * lsb}
+ {level_start + 2u} {vicm + 0.375 * lsb} {level_start + 2u + 1n} {vicm - 0.375 * lsb})

* KLU and a 5 ns step limit, as in the convert bench
.option klu
.tran 1n 17u 0 5n
.control
set num_threads=1
let threshold = supply / 2
save v(en) v(ready) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xadc.xcore.dacp) v(xadc.xcore.dacn)
run
wrdata reenable.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0)

* READY after each rise of EN
meas tran first_enable when v(en)=$&threshold rise=1
meas tran first_ready when v(ready)=$&threshold rise=1
let first_ready_us = (first_ready - first_enable) * 1e6
meas tran enable_rise when v(en)=$&threshold rise=2
meas tran ready_rise when v(ready)=$&threshold rise=2
let ready_us = (ready_rise - enable_rise) * 1e6

* trim codes of both searches, and the shared node during the second
let first_trim = 0
let trim_code = 0
let second_read = second_start + 7.3e-6
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim$bit) at=4.5u
  let first_trim = 2 * first_trim + (trim_level gt threshold)
  meas tran trim_level find v(trim$bit) at=$&second_read
  let trim_code = 2 * trim_code + (trim_level gt threshold)
end
print first_trim trim_code
echo $&first_ready_us > ready.txt
echo $&first_trim >> ready.txt
echo $&stored >> ready.txt
echo $&ready_us $&trim_code > second_start.txt
let search_difference = v(xadc.xcore.dacp) - v(xadc.xcore.dacn)
let search_from = second_start + 1.2e-6
let search_to = second_start + 5.6e-6
meas tran search_node avg search_difference from=$&search_from to=$&search_to
let search_node_uv = 1e6 * search_node
print search_node_uv
.endc
.end
