# waksar

waksar is a self-calibrating 10-bit, 1 MS/s differential SAR converter on SKY130 (sky130A) for
the vibration and current-sense channels of a condition-monitoring chip. Ahead of the SAR sits a
four-sample charge-domain boxcar: every code is the mean of four samples taken 250 ns apart, so
the converter has notches at 1, 2 and 3 MHz and a 1 MHz interferer from the motor drive never
reaches the code. The boxcar is the sum row of the radix-4 butterfly of a sampled analog signal
processor (Rivet, *Design of a Radio Frequency Front-End Receiver dedicated to Software-Radio for
Mobile Terminals*, section 2.2.2), and its response is the N = 4 sinc filter of Orrit Prat,
*Behavioral Modeling for Sampling Receiver and Baseband in Software-Defined Radio*, section 3.2.1.

Two banks of four sampling capacitors work in ping-pong. While one bank takes the input in
rotation, the other is shared onto the DAC node with all four capacitors at once and held there
through the bit cycles. The bank's sampled capacitance equals the DAC's, so the sharing gain is
one half and the 1.2 V reference spans the 2.4 Vpp differential full scale. At start-up the
sequencer nulls the comparator offset with a 6-bit capacitive trim at the preamplifier outputs.

Every analog block is a hand-written ngspice subcircuit on the kit's devices. The sequencer is
synthesisable SystemVerilog and runs inside ngspice through d_cosim and Icarus Verilog. The
capacitor array, the core of the converter, is drawn in common centroid by a short Magic script
and extracted, and every bench of the converter simulates that extracted array. The other blocks
are schematics with estimated wire loads.

## Block diagram

```
 one bank, one side (x2 sides, x2 banks)

 INP --+--[bootstrap_switch]-- C0 (120 u) --[share_switch]--+
       +--[bootstrap_switch]-- C1 (120 u) --[share_switch]--+
       +--[bootstrap_switch]-- C2 (120 u) --[share_switch]--+-- DACP --> comparator_trimmed --> DEC
       +--[bootstrap_switch]-- C3 (120 u) --[share_switch]--+                 ^
 VCM -----[cal_switch x4]----- C0..C3                       |             trim_bank (6 bit + half)
                                 cap DAC 256, 128 .. 1, 1 u-+
                                 bottom plates: dac_driver (VREF / VSS)
                                 top plates: reset_switch to VREF

 share_switch: NMOS, gate boosted about 0.9 VDD above DACP by a booster while on, at VSS
               while off
 cal_switch: the same, with its own booster above VCM
 bias: VREF through poly resistors into an NMOS mirror (comparator tail), VCM = 3/4 VREF
 sequencer: CLK, EN, DEC in; sampling, share, calibration, reset, DAC, strobe and trim out;
            DOUT[9:0], DVALID, READY and TRIM[5:0] out
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply and ground, -40 to 125 C |
| VREF | input | 1.2 V | DAC reference, DAC reset level, bias and VCM reference |
| INP, INN | input | 0.9 V common mode, 1.2 Vpp each | differential input, 2.4 Vpp full scale |
| VCM | output | 0.9 V, about 19 kohm | input common-mode reference, calibration level |
| CLK | input | 32 MHz | conversion and calibration clock |
| EN | input | logic | low holds the converter idle, a rise starts calibration and then conversions |
| DOUT[9:0] | output | logic | offset binary, the 511/512 transition at zero input |
| DVALID | output | logic | one CLK cycle high when DOUT holds a new valid code |
| READY | output | logic | high once calibration has finished |
| TRIM[5:0] | output | logic | the trim code found by calibration |
| TRIM_IN[5:0] | input | logic | a stored trim code, held from before EN rises until READY |
| TRIM_LOAD | input | logic | high at the rise of EN to check TRIM_IN in place of the full search |

A frame is 32 clock cycles. The latency from the fourth sample to DOUT is 22 cycles. Every rise
of EN calibrates the comparator offset before the first conversion. With TRIM_LOAD low the
calibration takes six frames: bank A holds VCM for one frame and is shared onto the DAC for the
search, bank B is parked on VCM until the last vote and samples the input in the sixth frame, and
READY rises 6.06 us after EN. The sequencer is reset by EN alone, so EN must stay low until VDD,
VREF and CLK are up.

A system that keeps the trim code (read from TRIM[5:0] after a first calibration) can start
faster. With TRIM_LOAD high at the rise of EN, the sequencer takes TRIM_IN through the same
synchroniser as EN and checks it instead of searching: 16 votes one step below TRIM_IN and 16 one
step above, with the half step on. If the two majorities bracket the null, the code is kept and
READY rises 4.06 us after EN. Otherwise (a code found at another temperature that no longer
fits, or a memory that was never written and reads 63) the full search runs from there and READY
rises 7.08 us after EN. Codes 0 and 63 are always rejected. A stored code is checked because the
trim step moves by about 30% from slow_cold to fast_hot while the input pair's mismatch does not,
so a code found at one end of the range can leave more than 1 LSB at the other.

## Results

The table follows the characteristics of `doc/datasheet.rst`, where each figure is explained.
Typical is tt and the minimum and maximum are over the three corners: tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 125 C, low R and C). Every
converter figure is simulated on the extracted capacitor array, with the other blocks as
schematics with estimated wire loads. The device ratings are the exception: their bench runs
each analog block's schematic in a fixture of its own with plain capacitor loads and no array.
The last column names the run:

- CI: the whole `signoff run` of `signoff/waksar.toml` and `signoff/cap_array.toml` that `.ci/run`
  made in a fresh clone of commit ed0f2ce, with the bench after the comma. The converter's
  verdict was SIGNOFF OPEN, because the `overstress` row is not met and stands in
  `signoff/pending`. Every other row was met. The array's verdict was SIGNOFF PASS.
- records: `make records` on commit 867f97d, the behavioural model with 20 mismatch draws.
- spectrum: `make spectrum` on commits 0656a06 and e8ca2de, the whole converter at transistor
  level at tt and fast_hot, one mismatch seed.

The records and the spectrum were made before the analog blocks were changed for their device
ratings and before the stored-trim start, and have not been made again since.

| Parameter | Conditions | Limit | Min | Typ | Max | Run |
|---|---|---|---|---|---|---|
| End-point linearity error | nine DC inputs over 90% of full scale | 2 LSB | 0.214 | 0.214 | 0.464 LSB | CI, linearity |
| Model against transistors | difference of that linearity error | 1 LSB | 0.126 | 0.126 | 0.384 LSB | CI, linearity |
| Gain error | end points of the linearity bench | | -0.61 | +0.48 | +1.81 % | CI, linearity |
| Code error | five DC levels with a 0.2 V, 1 MHz interferer | 16 LSB | 2 | 2 | 8 LSB | CI, convert |
| DNL, INL | every code, worst of 20 draws, model | | 0.231, 0.235 | 0.262, 0.276 | 0.300, 0.327 LSB | records |
| Offset before calibration | 20 samples per corner, lowest and highest | | -2.68 | | +2.29 LSB | CI, trim |
| Offset after calibration | bound per bank, 3 samples per corner, noiseless | 1 LSB | | | 0.75 LSB | CI, calibration |
| Offset after calibration | sigma and worst of 20 x 500 noisy searches, model | | 0.108, 0.414 | 0.129, 0.472 | 0.145, 0.568 LSB | records |
| Calibration time | EN rise to READY, full search | 10 us | 6.06 | 6.06 | 6.06 us | CI, calibration |
| Calibration time | EN rise to READY, stored code kept | | 4.06 | 4.06 | 4.06 us | CI, convert and linearity |
| Calibration time | stored code 63 rejected, then searched, ff, 125 C, 1.62 V (project row) | 10 us | | | 7.08 us | CI, reenable |
| Trim steps to spare | 20 samples, fewest at each corner | 1 | 20 | 22 | 23 | CI, trim |
| Input-referred noise | .noise estimate | 1.1 mV | 0.245 | 0.301 | 0.380 mV | CI, noise |
| Rejection of a 1 MHz tone | worst phase and bank, 5 samples | 34 dB | 58.5 | 60.1 | 60.8 dB | CI, notch |
| SNDR | 20 kHz at -1 dBFS, worst of 10 draws, model | 54 dB | 58.8 | 59.3 | 59.7 dB | CI, model |
| SNDR | 495 kHz at -1 dBFS, worst of 20 draws, model | | 55.6 | 56.0 | 56.3 dB | records |
| SNDR | 15.625 kHz at -1 dBFS, 64 codes, noiseless transistors | | 60.8 | 61.0 | 61.0 dB | spectrum |
| Power | converting, transistors and sequencer estimate | 0.9 mW at tt | 0.374 | 0.466 | 0.629 mW | CI, convert |
| Sampling instants | largest departure from 250 ns in the convert run (project row) | 10 ps | 2.0 | 2.0 | 2.0 ps | CI, convert |
| Bit-cycle settling | slow_cold (project row) | 0.25 LSB | | | 0.0013 LSB | CI, settling |
| Hold droop | ff, 125 C, 1.62 V (project row) | 0.25 LSB | | | 0.054 LSB | CI, hold_droop |
| Offset after an EN drop at full scale | ff, 125 C, 1.62 V, stored code 63 rejected (project row) | 1 LSB | | | 0.75 LSB | CI, reenable |
| Oxide and channel | every MOS device of every analog block, ff and ss, 1.98 V, -40 and 125 C, block fixtures (project row, not met) | 1.98 V | 2.046 | | 2.071 V | CI, overstress |
| Junction reverse | the same runs (project row) | 5.5 V | 3.228 | | 3.398 V | CI, overstress |
| Junction forward | the same runs (project row) | 0.3 V | 0.181 | | 0.279 V | CI, overstress |
| Bias start-up | supplies rising from zero (project row) | 1000 ns | 10.4 | 11.3 | 12.6 ns | CI, bias |
| Sequencer bench | failures and unknown outputs | 0 | | 0 and 0 | | CI, logic |
| Routed sequencer | setup slack, hold slack, violations | 0 ns, 0 ns, 0 | | 6.71 ns, 0.131 ns, 0 | | CI, flow |
| Drawn array alone | linearity of either bank, 5 samples | 2 LSB | 0.125 | 0.136 | 0.150 LSB | CI, array |
| Drawn array | DRC errors (KLayout and Magic), LVS | 0, match | | 0 and 0, match | | CI, cap_array |
| Area | drawn array; whole converter estimated | | | 0.069; 0.11 mm2 | | CI, cap_array; estimate |

The flow times the slow and fast sky130_fd_sc_hd libraries (ss at -40 C and 1.60 V, ff at -40 C
and 1.95 V) with a 5% derate. The transistor benches are noiseless, because ngspice devices make
no noise in a transient. The noise figure is therefore an estimate from `.noise`, with the
comparator's latch and preamplifier referred through the gain that the preamplifier has reached
when the latch fires, and the model carries that noise into the calibration search and the SNDR.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Crossings of the operating range

The specification promises 1.62 to 1.98 V at any temperature from -40 to 125 C, and the locked
corners hold only its extremes. `make crossed` runs the whole converter and the shortest bench of
each block at ss, -40 C, 1.98 V; at ff, 125 C, 1.62 V; and with resistors and capacitors at the
corner opposite to the transistors, outside CI, against the same limits. Every figure measured
there met its limit: linearity was at most 0.53 LSB and the code error of the convert bench at
most 8 LSB. The offset after calibration was not measured at the crossings, because that run was
stopped for time. The figures are in the datasheet. That run came before the analog blocks were
changed for their device ratings and the sequencer for the stored-trim start, and has not been
repeated since. The device ratings themselves are judged in CI at ff and at ss with the supply
at 1.98 V, at -40 and 125 C, which holds the crossing where they are worst (ss, -40 C, 1.98 V).

## Getting started

The project needs the open tools of a SKY130 analog flow on PATH (ngspice 45 with d_cosim and
its Icarus bridge, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
Magic, netgen) with sky130A in `$PDK_ROOT`, Python 3.10 or newer, and `signoff`, the sign-off
command that judges every row. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. The other verdicts (`SIGNOFF OPEN` while rows stand in `signoff/pending`) are not.

```
make convert       # builds the sequencer and runs the whole converter at typical, printing its codes
make layout        # draws the capacitor array into build/layout/cap_array.gds
make test          # the tests
make crossed       # the crossings of the supply and temperature range, outside CI
make records       # model records at the three corners: calibration, full-code DNL and INL, SNDR against frequency, boxcar
make spectrum      # transistor-level spectrum at tt and fast_hot, beside the model's
make sharing       # sharing gain of the extracted array at the three corners, which sizes the banks
make solver        # the convert deck under other solver settings, compared edge by edge
```

Both need numpy, scipy, pytest and matplotlib (`pip install -e ".[test]"` installs them with the
package). `make signoff` runs the whole sign-off of the converter. `.ci/run` does what CI does:
it installs the Python packages, builds the sequencer and the array layout, runs the tests and
then `signoff run` on `signoff/waksar.toml` (the converter, kind models) and on
`signoff/cap_array.toml` (the drawn array alone, kind analog, with DRC and LVS).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf subcircuits, one block per file; `cap_array.spice` and `trim_bank.spice` are written by the scripts of the same name |
| `layout/` | the Magic script that draws the capacitor array |
| `netlist/` | hierarchical netlists: banks, front end, comparator with trim, core, co-simulated sequencer, top |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that run and read them |
| `waksar/` | measurement code, the behavioural model and the sequencer power estimate |
| `flow/` | the stock OpenROAD flow settings for the sequencer |
| `tests/` | pytest cases, the sequencer testbenches, planted faults; the inputs that the cases read are in `tests/cases/` |
| `doc/` | datasheet, design review, design failures, plots and the scripts that draw them |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `crossed/` | the configuration of `make crossed`, which CI does not run |
| `records/` | the configurations and scripts of `make records` and `make spectrum`, which CI does not run |

## CPU time

The last full fresh-clone run of `.ci/run` was made on commit e033ab3, cloned into a temporary
folder with `shared/` copied beside it as CI lays it out, with nothing else on the machine
(2026-12-21, 22:48 to 23:13 UTC). It took 25.1 minutes on 8 cores and used 136 CPU minutes
(8052 s user and 89 s system time of `.ci/run` and everything it started). Building and the
tests took about 1 minute, the rows of `signoff/waksar.toml` 17.9 minutes, its three planted
faults 6.0 minutes and `signoff/cap_array.toml` under a minute. Every figure was the same as in
the runs of ed0f2ce and c473019, whose circuits are the same (c473019 took 24.4 minutes and
133 CPU minutes). On a machine with 2 cores that CPU time implies at least 68 minutes. The
earlier runs on commits a3482c9 and 4ee7330 took 49 and 33 minutes and 245 and 172 CPU
minutes. Most of the saving is in the calibration and re-enable runs, whose circuits changed
with the device-rating mends; why they run faster was not looked into. The specification aims
at 30 minutes on 8 cores, which this run meets.

Runs start in the order of the rows that need them, the locked rows first, so the convert,
linearity and calibration runs start before the project's own. The table gives the time of
each run, one ngspice thread each, from its folder in the run on c473019.

| Bench | Simulated time | Time a run | Runs | CPU minutes |
|---|---|---|---|---|
| calibration | 9.9 us, full search | 4.1 to 5.3 min | 9 | 41.0 |
| linearity | 12.9 us, stored start | 4.8 to 5.0 min | 3 | 14.8 |
| convert | 8.9 us, stored start | 3.3 to 3.8 min | 3 | 10.9 |
| notch | eight 1.06 us runs, both banks | 0.6 to 0.8 min | 15 | 10.3 |
| trim | three 12-step bisections and a 6-step search | 11 to 13 s | 60 | 11.3 |
| reenable | 17 us, a kept and a rejected start | 6.0 min | 1 | 6.0 |
| model | 10 trim decks, 1000-unit matching deck, .noise, 22 model spectra | 2.0 to 2.2 min | 3 | 6.3 |
| flow | stock OpenROAD flow, 2 threads | 4.6 min | 1 | at most 9.2 |
| overstress | five block fixtures, 21 cases | 0.9 to 1.0 min | 4 | 3.8 |
| noise, hold_droop, settling, bias, logic | short decks and the RTL benches | seconds | 9 | 1.1 |
| faults | trim_on_wrong_outputs (60 trim runs), short_msb (array rebuilt, 3 model runs), majority_of_eight | 5.9 min in all | 67 | about 29 |

The whole-converter decks run with KLU and a 5 ns step limit, and every clock edge crosses
mid-supply on a PWL breakpoint. The run of `make solver` (2026-12-21, 13:07 UTC) took the
circuits and sequencer of commit f00610f with the clock, solver and sampling-instant lines of
the convert deck as committed in bb4b872, before the stored-trim start, so the deck still ran
the full search. It ran that deck at tt four ways and compared the sequencer's dumps clock edge
by clock edge. With KLU and the 5 ns limit every decision, vote, trim bit, READY edge and code
was the same as with the kit's default sparse solver and no step limit, and the run took 12.6
minutes against 16, both with other runs sharing the machine. With the XSPICE truncation tolerance at 2 or 3 the
first search step voted 15 zeros of 16 where both others voted none, so that setting is not
used. In the same run the sampling instants were 250 ns apart within 2 ps. The notch deck takes
KLU alone: with the 5 ns limit its rejection scattered from 41.9 to 63.0 dB over five samples,
against 60.1 to 61.1 dB with the default solver and 59.9 to 60.9 dB with KLU. The trim deck
gained nothing from KLU and keeps the default solver, and the short block decks (settling, hold
droop, bias, overstress, noise) keep theirs too.

`make records` takes about 15 minutes on three cores, and `make spectrum` about 70 minutes on
eight cores for one mismatch seed (6.1 CPU hours).
