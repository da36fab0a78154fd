waksar spectrum: whole converter with its sequencer, one chunk of a coherent sine record
* The record is 64 conversions of a -1 dBFS tone with one cycle in the record (15.625 kHz). It
* is cut into chunks of 16 conversions, and each chunk starts from its own calibration. Frame c0
* of calibration starts at the clock edge at 113.75 ns and bank B samples in frame 5, so
* conversion i of a chunk takes its samples at 113.75 ns + (5 + i) us + (k + 1) 250 ns, k = 0 to 3.
* The tone's phase is shifted so that conversion i of chunk c sees the record at time
* (16 c + i) us + k 250 ns, the instants at which the model converts the same tone.
* The transistors are noiseless in a transient.
.param chunk=0
.param conversions=16
.param enable_time=50n
.param frame0=113.75n
.param first_sample={frame0 + 5u + 250n}
.param tone_frequency={1Meg / 64}
.param tone_peak={0.5 * vref * pwr(10, -0.05)}
.param record_start={chunk * conversions * 1u}
.param tone_phase={360 * tone_frequency * (record_start - first_sample)}
* each chunk runs the full search
.param trim_load_level=0 stored_code=0 second_code=0 code_change=1
.csparam supply={vdd}
.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice
.include $ROOT/netlist/comparator_trimmed.spice
.include $ROOT/netlist/waksar_core.spice
.include $ROOT/netlist/sequencer.spice
.include $ROOT/netlist/waksar.spice
.include $ROOT/benches/include/converter.sp

* enable, rising between clock edges
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1n} {vdd})

* tone in antiphase on the two sides
Vinput_p input_p_source 0 sin({vicm} {tone_peak} {tone_frequency} 0 0 {tone_phase})
Vinput_n input_n_source 0 sin({vicm} {-tone_peak} {tone_frequency} 0 0 {tone_phase})

* the last code is flagged at cycle 22 of frame 5 + conversions
.tran 1n {frame0 + (5 + conversions) * 1u + 0.8u}
.control
set num_threads=1
let threshold = supply / 2
save v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xadc.xcore.dacp) v(xadc.xcore.dacn)
run

* ngspice reports wall time only, so the process's own CPU time is read from /proc
shell python3 $ROOT/benches/ngspice_cpu.py cpu_seconds.txt

wrdata spectrum.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0)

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
