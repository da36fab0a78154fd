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
synthesisable SystemVerilog and runs inside ngspice through d_cosim and Icarus Verilog. Nothing
is drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 one bank, one side (x2 sides, x2 banks)

 INP --+--[bootstrap_switch]-- C0 (122 u) --[share_switch]--+
       +--[bootstrap_switch]-- C1 (122 u) --[share_switch]--+
       +--[bootstrap_switch]-- C2 (122 u) --[share_switch]--+-- DACP --> comparator_trimmed --> DEC
       +--[bootstrap_switch]-- C3 (122 u) --[share_switch]--+                 ^
 VCM -----[cal_switch x4]----- C0..C3                       |             trim_bank (6 bit + half)
                                 cap DAC 256, 128 .. 1, 1 u-+
                                 bottom plates: dac_driver (VREF / VSS)
                                 top plates: reset_switch to VREF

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

A frame is 32 clock cycles. The latency from the fourth sample to DOUT is 22 cycles, and the
first valid code appears 5.7 us after EN rises.

## Results

Figures from the schematic with estimated wire loads, all from one whole `signoff run
signoff/waksar.toml` made by `.ci/run` in a fresh clone of commit d94fee3, whose circuits are
those of this tree. Its verdict was SIGNOFF PASS. The bench of each row is named in the last
column. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and
fast_hot (ff, 1.98 V, 125 C, low R and C). Rows with mismatch give the worst of their samples.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Code error, five DC levels with a 1 MHz interferer | 16 LSB | 1 LSB | 4 LSB | 4 LSB | convert |
| Power, transistors and sequencer | 0.9 mW | 0.424 mW | | | convert |
| End-point linearity error, nine inputs | 2 LSB | 0.049 LSB | 0.067 LSB | 0.131 LSB | linearity |
| Model against transistors, linearity error | 1 LSB | 0.047 LSB | 0.065 LSB | 0.122 LSB | linearity |
| Offset after calibration, bound per bank, 3 samples | 1 LSB | 0.75 LSB | 0.75 LSB | 0.75 LSB | calibration |
| Calibration time from EN, 3 samples | 10 us | 5.06 us | 5.06 us | 5.06 us | calibration |
| Trim steps to spare, 20 samples | 1 | 24 | 22 | 25 | trim |
| Input-referred noise, .noise estimate | 1.1 mV | 0.347 mV | 0.286 mV | 0.433 mV | noise |
| Notch rejection at 1 MHz, 5 samples | 34 dB | 78.0 dB | 64.5 dB | 79.6 dB | notch |
| SNDR, 20 kHz at -1 dBFS, model | 54 dB | 59.7 dB | 60.0 dB | 59.3 dB | model |
| Bit-cycle settling (project row) | 0.25 LSB | | 0.0035 LSB | | settling |
| Bias start-up (project row) | 1000 ns | 11.3 ns | 12.6 ns | 10.4 ns | bias |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | | | logic |
| Routed sequencer: setup slack, hold slack, violations | 0 ns, 0 ns, 0 | 6.81 ns, 0.132 ns, 0 | | | flow |

The power row and the project rows are held at the corners shown. The flow times the slow and
fast sky130_fd_sc_hd libraries (ss at -40 C and 1.60 V, ff at -40 C and 1.95 V) with a 5%
derate. More figures (gain error, offset before calibration, area) are in `doc/datasheet.rst`.

The transistor benches are noiseless, because ngspice devices make no noise in a transient. The
offset bound is therefore that of mismatch alone, and the effect of comparator noise on the
calibration vote is covered by the logic bench's noisy comparator. The noise figure is an
estimate from `.noise`, with the comparator's latch and preamplifier referred through the gain
that the preamplifier has reached when the latch fires. What is not met or not built yet is
listed in `signoff/pending`, which CI prints.

## Getting started

The project needs the open tools of a SKY130 analog flow on PATH (ngspice 45 with d_cosim and
its Icarus bridge, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
Magic, netgen) with sky130A in `$PDK_ROOT`, Python 3.10 or newer, and `signoff`, the sign-off
command that judges every row. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. The other verdicts (`SIGNOFF OPEN` while rows stand in `signoff/pending`) are not.

```
make convert       # builds the sequencer and runs the whole converter at typical, printing its codes
make test          # the tests
```

Both need numpy, scipy, pytest and matplotlib (`pip install -e ".[test]"` installs them with the
package). `make signoff` runs the whole sign-off, about 30 minutes on 8 cores. `.ci/run` does
what CI does: it installs the Python packages, builds the sequencer, runs the tests and then
`signoff run` on `signoff/waksar.toml`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf subcircuits, one block per file; `cap_array.spice` is written by `cap_array.py` |
| `netlist/` | hierarchical netlists: banks, front end, comparator with trim, core, co-simulated sequencer, top |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that run and read them |
| `waksar/` | measurement code, the behavioural model and the sequencer power estimate |
| `flow/` | the stock OpenROAD flow settings for the sequencer |
| `tests/` | pytest cases, the sequencer testbenches, planted faults |
| `doc/` | design review, design failures |
| `signoff/` | the locked limits, the configuration and the pending list |

## CPU time

One CPU each, measured on this machine with `signoff sim`. The whole `signoff run` of commit
d94fee3 took 26 minutes on 8 cores with `-j 8`: 1186 s for the rows and 288 s for the three
planted faults.

| Bench | Simulated time | CPU time a run | Runs in CI |
|---|---|---|---|
| convert | 9.9 us | 5.5 min (tt), 7.2 to 7.4 min (slow_cold, fast_hot) | 3 |
| calibration | 8.9 us | 6.5 to 7 min | 9 |
| linearity | 13.9 us | 10 to 11.5 min | 3 |
| trim | 12 bisection steps and a 6-step search | 10 s | 60 |
| notch | four 1.06 us runs | 35 s | 15 |
| noise, model | .noise and short transients | 12 s | 3 each |
| logic | RTL | 1.2 s | 1 |
| flow | stock OpenROAD flow | 3.5 min | 1 |
