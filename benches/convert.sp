waksar convert: whole converter with its sequencer, five DC levels with a 1 MHz interferer
* The converter starts from the stored centre code, which the check keeps on the nominal
* circuit, so calibration takes four frames and not six. The post script fails if READY comes
* later than that, because then the check has thrown the code away and run the search.
* Frame c0 of calibration starts at the clock edge at 113.75 ns, three edges after enable.
* Bank B samples in frame 3 and converts in frame 4, the first after READY, so level j is
* applied through frame 3 + j and its code is flagged at cycle 22 of frame 4 + j.
.param enable_time=50n
.param frame0=113.75n
.param level_start={frame0 + 3u + 5n}
.param half_scale={vref}
.param tone_peak=0.1
.param trim_load_level=1 stored_code=32 second_code=32 code_change=1
.csparam supply={vdd}
.csparam reference={vref}
.csparam stored={stored_code}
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

* KLU and a 5 ns step limit give the same decisions as the default solver in a fifth less time
.option klu
.tran 1n 8.9u 0 5n
.control
set num_threads=1
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dvalid) v(en) v(ready) i(vsupply) i(vreference) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xadc.xcore.xfront.track_a0) v(xadc.xcore.xfront.track_a1) v(xadc.xcore.xfront.track_a2)
+ v(xadc.xcore.xfront.track_a3) v(xadc.xcore.xfront.track_b0) v(xadc.xcore.xfront.track_b1)
+ v(xadc.xcore.xfront.track_b2) v(xadc.xcore.xfront.track_b3)
run
wrdata convert.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* power over the five conversion frames
meas tran supply_current avg i(vsupply) from=4.11375u to=8.11375u
meas tran reference_current avg i(vreference) from=4.11375u to=8.11375u
let analog_power_mw = -1e3 * (supply_current * supply + reference_current * reference)

echo $&analog_power_mw > analog_power.txt

* READY and the trim code it came with
let threshold = supply / 2
meas tran enable_rise when v(en)=$&threshold rise=1
meas tran ready_rise when v(ready)=$&threshold rise=1
let ready_us = (ready_rise - enable_rise) * 1e6
echo $&ready_us > ready.txt
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim$bit) at=8.5u
  let trim_code = 2 * trim_code + (trim_level gt threshold)
end
echo $&trim_code >> ready.txt
echo $&stored >> ready.txt

* sampling instants
* Bank B samples first, so the openings of the first two frames of each bank run B0 to B3,
* A0 to A3, B0 to B3 and A0 to A3, every one 250 ns after the last. A measure that fails keeps
* its old value, so each starts from zero and a missing edge leaves the figure unprinted.
let opening = vector(16)
let found = 0
let index = 0
foreach occurrence 1 2
  foreach line b0 b1 b2 b3 a0 a1 a2 a3
    let opened = 0
    meas tran opened when v(xadc.xcore.xfront.track_$line)=$&threshold fall=$occurrence
    if opened > 0
      let found = found + 1
    end
    let opening[index] = opened
    let index = index + 1
  end
end
let spacing = opening[1,15] - opening[0,14]
let spacing_error_ps = 1e12 * vecmax(abs(spacing - 250n))
if found = 16
  print spacing_error_ps
else
  echo "sampling edges found: $&found of 16"
end
.endc
.end
