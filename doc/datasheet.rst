waksar datasheet
================

waksar converts a differential input of 2.4 Vpp full scale, centred on 0.9 V, to a 10-bit
offset-binary code at 1 MS/s from a 32 MHz clock. Each code is the mean of four samples taken
250 ns apart, which places notches at 1, 2 and 3 MHz. The converter calibrates its comparator
offset at every rise of EN and raises READY 6.06 us later, or 4.06 us later when it is given a
stored trim code that its check keeps.

The capacitor array is drawn and extracted, and every converter figure here is simulated on that
extracted array, with the other blocks as schematics with estimated wire loads. Three kinds of
run make the figures, and each line names its own:

* CI: the whole ``signoff run`` of ``signoff/waksar.toml`` and ``signoff/cap_array.toml`` that
  ``.ci/run`` made in a fresh clone of commit ed0f2ce (2026-12-21, 21:53 to 22:19 UTC).
  Transistor benches are named by their bench (convert, linearity and so on), model figures by
  the ``model`` bench.
* records: ``make records`` on commit 867f97d (2026-12-21, 04:10 UTC), the behavioural model at
  the three corners with 20 mismatch draws, outside CI.
* spectrum: ``make spectrum`` on commits 0656a06 (transistors) and e8ca2de (model), whose
  circuits are those of the CI run (2026-12-21), the whole converter at transistor level on a
  coherent sine, outside CI.

The records and the spectrum were made before the sampling switch got its weak pass device and
smaller boost capacitor, the switch driver its complement load, the sequencer its stored-trim
start and every analog block its mends for the device ratings, and have not been made again
since.

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff,
1.98 V, 125 C, low R and C). In the table below, typical is tt and the minimum and maximum are
taken over the three corners. Where a figure is a spread over mismatch samples, the conditions
say which statistic is given.

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 7 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Supply, VDD
     -
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - Junction temperature
     -
     - -40
     - 27
     - 125
     - C
     -
   * - Reference, VREF
     - from the bench, 50 ohm source
     -
     - 1.2
     -
     - V
     -
   * - Full scale
     - differential, peak to peak
     -
     - 2.4
     -
     - V
     -
   * - Input common mode
     - VCM pin, 3/4 of VREF
     -
     - 0.9
     -
     - V
     -
   * - Clock
     -
     -
     - 32
     -
     - MHz
     -
   * - Conversion rate
     - one code per 32 clock cycles
     -
     - 1
     -
     - MS/s
     -
   * - Latency
     - fourth sample to DVALID
     -
     - 22
     -
     - cycles
     -
   * - Calibration time
     - EN rise to READY, full search, 3 samples per corner
     - 6.06
     - 6.06
     - 6.06
     - us
     - CI, calibration
   * - Calibration time
     - EN rise to READY, stored code kept
     - 4.06
     - 4.06
     - 4.06
     - us
     - CI, convert and linearity
   * - Calibration time
     - EN rise to READY, stored code 63 rejected, then searched, ff, 125 C, 1.62 V
     -
     -
     - 7.08
     - us
     - CI, reenable
   * - End-point linearity error
     - nine DC inputs over 90% of full scale, transistors
     - 0.214
     - 0.214
     - 0.464
     - LSB
     - CI, linearity
   * - Gain error
     - end points of the linearity bench
     - -0.61
     - +0.48
     - +1.81
     - %
     - CI, linearity
   * - DNL
     - every code, both banks, worst of 20 draws, model
     - 0.231
     - 0.262
     - 0.300
     - LSB
     - records
   * - INL
     - every code, end-point fit, worst of 20 draws, model
     - 0.235
     - 0.276
     - 0.327
     - LSB
     - records
   * - Missing codes
     - every code, 20 draws, model
     - 0
     - 0
     - 0
     -
     - records
   * - Offset before calibration
     - comparator at the DAC node, 20 samples per corner, lowest and highest
     - -2.68
     -
     - +2.29
     - LSB
     - CI, trim
   * - Offset before calibration
     - sigma of 20 samples
     - 1.03
     - 1.05
     - 1.06
     - LSB
     - records
   * - Offset after calibration
     - bound per bank, noiseless transistors, 3 samples per corner
     -
     -
     - 0.75
     - LSB
     - CI, calibration
   * - Offset after calibration
     - sigma over 20 comparators x 500 noisy searches, model
     - 0.108
     - 0.129
     - 0.145
     - LSB
     - records
   * - Offset after calibration
     - worst of the same 10 000 searches, model
     - 0.41
     - 0.47
     - 0.57
     - LSB
     - records
   * - Input-referred noise
     - .noise estimate, comparator and sampling network
     - 0.245
     - 0.301
     - 0.380
     - mV rms
     - CI, noise
   * - SNDR
     - 20 kHz at -1 dBFS, worst of 10 draws, model
     - 58.8
     - 59.3
     - 59.7
     - dB
     - CI, model
   * - SNDR
     - 495 kHz at -1 dBFS, worst of 20 draws, model
     - 55.6
     - 56.0
     - 56.3
     - dB
     - records
   * - SNDR
     - 15.625 kHz at -1 dBFS, 64 codes, noiseless transistors, one mismatch seed, tt and fast_hot only
     - 60.8
     - 61.0
     - 61.0
     - dB
     - spectrum
   * - Rejection of a 1 MHz tone
     - against DC of equal amplitude, worst phase and bank, 5 samples, transistors
     - 58.5
     - 60.1
     - 60.8
     - dB
     - CI, notch
   * - Power
     - converting, transistors and sequencer estimate
     - 0.374
     - 0.466
     - 0.629
     - mW
     - CI, convert
   * - Bias start-up
     - supplies rising from zero, bias and VCM within 1%
     - 10.4
     - 11.3
     - 12.6
     - ns
     - CI, bias
   * - Area
     - drawn capacitor array, dummies included
     -
     - 0.069
     -
     - mm2
     - CI, cap_array
   * - Area
     - whole converter, estimate from device areas
     -
     - 0.11
     -
     - mm2
     - estimate

For rows that hold at fewer corners (the minimum and maximum of the power and offset bounds), the
sections below give each corner.

Power-up
--------

The sequencer is reset by EN alone. EN must stay low until VDD, VREF and CLK are up, and every
rise of EN then starts a calibration. With TRIM_LOAD low it is the full search of six frames.
Bank A holds VCM for one frame and is shared onto the DAC, the six trim bits are searched with
16 votes each, bank B waits on VCM through the search and samples the input in the sixth frame,
and READY rises at the end of that frame. A drop of EN at any time returns the converter to
idle, and READY stays low until a new calibration has finished. DVALID flags only codes of
banks that sampled after EN rose.

Stored-trim start
~~~~~~~~~~~~~~~~~

A system that keeps the trim code, for example in its own non-volatile memory after reading
TRIM[5:0] once, can shorten the start. It drives the code on TRIM_IN[5:0] and raises TRIM_LOAD
before EN rises, and holds both until READY. The sequencer takes them through the same two-stage
synchroniser as EN and keeps its own copy from the first calibration cycle on, so a later change
has no effect on that start.

A stored code is never used unchecked. The trim step follows the preamplifier's release
transient and moves by about 30% from slow_cold to fast_hot, while the input pair's threshold
mismatch does not, so a code found at one temperature can leave more than 1 LSB at another. A
memory that was never written reads 63, 31.5 steps (about 10 mV at the DAC node) from the
centre. The check therefore runs on the calibration node itself: bank A holds VCM for one frame
and is shared onto the DAC as for the search, then 16 votes are taken with TRIM_IN - 1 and 16
with TRIM_IN + 1, both with the half step on. The code is kept if the first majority reads below
the null and the second above it, with the search's majority of 9. Codes 0 and 63 are always
rejected. A rejected code is followed by the full search on the same shared bank.

.. list-table::
   :header-rows: 1

   * - Start
     - Votes (cycles from the start of calibration)
     - Bank B samples in frame
     - READY after EN
   * - TRIM_LOAD low, full search
     - 36 to 141, six steps
     - 5
     - 6.06 us
   * - Stored code kept
     - 36 to 69, two steps
     - 3
     - 4.06 us
   * - Stored code rejected, then searched
     - 36 to 177, eight steps
     - 6
     - 7.08 us

The READY times are those of the transistor benches (convert and linearity for a kept code,
reenable for a rejected one, calibration for the full search). The convert and linearity benches
start from the stored centre code (32), which the check keeps on the nominal circuit at every
corner, and each fails if READY comes later than 5 us after EN or the trim differs from the
stored code, because then the check has thrown the code away. The re-enable bench fails if its
second start keeps the code 63. The calibration bench keeps the full search. A kept code is either the code
that a search would find or one above it, because the check brackets the null over two steps
where the search's last step brackets it over one. The offset after a kept code is therefore
within 1.5 trim steps in place of 0.5, at most 0.46 LSB at the DAC node at fast_hot, which is
still inside the 1 LSB of the specification. With 0.45 mV of comparator noise a well-centred code
is rejected in a few percent of starts (an estimate by hand, not simulated), which costs only the
search's time.

Transfer
--------

Gain error is taken from the end points of the linearity bench, which reads each of its nine
inputs as the code plus the final DAC-node residue. The inputs span 2.16 V, 921.6 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - Gain error
     - +0.48%
     - -0.61%
     - +1.81%
     - CI, linearity
   * - End-point linearity error, nine inputs
     - 0.214 LSB
     - 0.464 LSB
     - 0.260 LSB
     - CI, linearity
   * - Model against transistors, difference of linearity error
     - 0.126 LSB
     - 0.384 LSB
     - 0.130 LSB
     - CI, linearity
   * - Worst code error, five DC levels with a 0.2 V, 1 MHz interferer
     - 2 LSB
     - 3 LSB
     - 8 LSB
     - CI, convert
   * - DNL, every code, worst of 20 draws (nominal array)
     - 0.262 (0.177) LSB
     - 0.231 (0.148) LSB
     - 0.300 (0.213) LSB
     - records
   * - INL after an end-point fit, worst of 20 draws (nominal array)
     - 0.276 (0.242) LSB
     - 0.235 (0.202) LSB
     - 0.327 (0.291) LSB
     - records

The gain moves over corners because the MIM units move with the capacitor corner while the
straps and lines of the bank capacitors (about 73 fF each on the extracted array) and the switch
junctions (4.9 fF at tt) do not. Each bank capacitor is 120 units, which puts the sharing gain
within 0.2% of one half at tt (``sharing`` bench). Most of the code error of the convert bench is
this gain error.

.. image:: linearity.png

The full-code DNL and INL come from the model, which finds every code transition of both banks
by bisection on the extracted array, with each of 20 mismatch draws of the unit capacitors. The
spread of a unit (0.216% at tt, 0.207% at slow_cold, 0.226% at fast_hot) is that of 1000
separate units in one deck with the kit's own mismatch statistics. Most of the DNL is already
there without mismatch. It repeats every 16 codes and peaks at codes 256 and 768, because the
wiring of the extracted array makes the upper bits slightly heavier than the sum of the lower
ones. Note that the model reads 0.24 LSB of INL at slow_cold where the nine transistor points
read 0.46 LSB, so the records are not a bound on the transistors. The slow_cold figure rose from
0.38 to 0.50 LSB when the sampling switch's boost was lowered to about 0.8 VDD to keep its
turn-off device within its rating, because the switch then tracks a 1.5 V input with less
overdrive. The mends for the device ratings brought it back to 0.46 LSB. Each alone, at
slow_cold from the landed 0.497 LSB: the sampling switch and its driver 0.461 LSB (at fast_hot
0.268 LSB against 0.231), the booster 0.493 LSB, the comparator and trim bank 0.493 LSB
(``signoff sim`` of the linearity bench on each change alone).

.. image:: records/linearity.png

Offset and calibration
----------------------

Before calibration the comparator's offset at the DAC node lies between -3.14 and +2.68 mV
(-2.68 to +2.29 LSB) in the 20 mismatch samples of the trim bench at each corner, with a sigma
of 1.21 LSB at tt. The trim step is 0.31 mV at tt (0.27 at slow_cold, 0.36 at fast_hot), and at
least 20 steps remain at the nearer end of the range once the offset is nulled (CI, trim). The
spread is wider than the 1.05 LSB sigma of the previous release because the comparator gained
devices for its ratings, which redraws every device's mismatch at the same seeds.

After calibration the 511/512 transition of each bank lies within 0.75 LSB of zero in every
sample of the calibration bench (three mismatch samples at each corner). That bench brackets the
transition with inputs of -0.75 and +0.75 LSB on each bank, so 0.75 LSB is the finest bound it
can give. Its transistors are noiseless. The re-enable bench repeats the bracket after EN has
dropped and risen with full scale held in the idle bank and on the input, at ff, 125 C and
1.62 V. Its first start keeps the stored centre code (32) and its second is given the
never-written code 63, which the check rejects before the search runs (trim 31, READY 7.08 us
after EN). It reads 0.75 LSB.

The model adds the noise that the transistor benches lack. For each mismatch seed it takes the
offset, trim step and half step from the trim bench's own deck at that seed and corner, then runs
the sequencer's search 500 times: six steps, 16 votes each with a majority of 9, the half step
on. Each vote draws the comparator noise of the noise bench (0.097 mV rms at the DAC node at tt),
and each search draws once the sampled noise of the calibration bank, which the search holds
throughout. The preamplifier is taken as settled within the two cycles after each trim step.

.. list-table::
   :header-rows: 1

   * - Offset after calibration, model, 20 comparators x 500 searches
     - tt
     - slow_cold
     - fast_hot
   * - Mean
     - +0.014 LSB
     - +0.014 LSB
     - +0.015 LSB
   * - Sigma
     - 0.129 LSB
     - 0.108 LSB
     - 0.145 LSB
   * - Worst
     - 0.472 LSB
     - 0.414 LSB
     - 0.568 LSB

The model runs the trim bench's own deck with the kit's mismatch at each seed, so seed n gives the
offset of sample n of the CI trim row. That was compared for the first eight samples at tt, which
agree to the last printed digit. The ``model`` bench in CI prints the same statistics over 10
seeds and 200 searches each: a sigma of 0.128, 0.110 and 0.145 LSB and a worst of 0.445, 0.393 and
0.532 LSB at tt, slow_cold and fast_hot.

.. image:: records/calibration.png

Noise and dynamic range
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - Input-referred noise, .noise estimate
     - 0.301 mV
     - 0.245 mV
     - 0.380 mV
     - CI, noise
   * - Comparator noise at the DAC node
     - 0.097 mV
     - 0.071 mV
     - 0.136 mV
     - CI, noise
   * - SNDR, 20 kHz at -1 dBFS, worst of 10 mismatch draws
     - 59.3 dB
     - 59.7 dB
     - 58.8 dB
     - CI, model
   * - SNDR, 20 kHz at -1 dBFS, worst of 20 draws
     - 59.2 dB
     - 59.7 dB
     - 58.9 dB
     - records
   * - SNDR, 495 kHz at -1 dBFS, worst of 20 draws
     - 56.0 dB
     - 56.3 dB
     - 55.6 dB
     - records

The SNDR is a figure of the behavioural model, which reads the extracted array and takes its
unit capacitance, unit spread, noise and calibrated offset from block simulations at the same
corner. Towards 500 kHz the boxcar's own gain falls (-2.3 dB at 400 kHz, -3.6 dB at 495 kHz),
so the tone reaches the code at about -4.6 dBFS and most of the 3 dB lost from 20 kHz is that
gain. The top tone stays 5 kHz below Nyquist, because the alternating banks put an image of the
tone at 500 kHz less its frequency.

.. image:: records/sndr.png

Transistor spectrum
-------------------

``make spectrum`` converts a coherent sine at -1 dBFS, one cycle in 64 conversions (15.625 kHz),
on the whole converter at transistor level with its sequencer in the loop and the extracted
array. The record is cut into four chunks of 16 conversions that run side by side. Each chunk
starts from its own calibration with the kit's mismatch at seed 1, and its tone is shifted in
phase so that its conversions are those of the whole record. Every chunk at a corner found the
same trim code (32 at tt, 31 at fast_hot). The model converts the same tone at the same sample
instants with that corner's unit capacitance and the extracted array, without mismatch. The
record is coherent, so the spectrum is read without a window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast_hot
   * - SNDR, transistors (noiseless)
     - 60.96 dB
     - 60.77 dB
   * - SNDR, model, noiseless
     - 60.52 dB
     - 59.58 dB
   * - SNDR, model with comparator and sampling noise
     - 59.82 dB
     - 59.47 dB
   * - Largest code difference, transistors against model
     - 4
     - 4
   * - CPU time of the four transistor chunks
     - 183 min
     - 181 min

The transistors make no noise in a transient, so their SNDR holds quantisation, mismatch and
distortion alone, and the model with noise shows what the noise costs. fast_hot is the corner
where the model's SNDR is worst in CI. The transistor codes span about 0.8% more than the
model's, while a sine fit at tt gives both records the same phase, and that gain accounts for the
differences of up to 4 codes. The seed-1 chunks took 6.07 CPU hours in all, about 2 CPU minutes
per simulated microsecond, and 68 minutes of wall time on 8 cores. The configuration also runs a
second mismatch seed, because signoff takes no fewer than two samples. In this run those eight
runs were stopped early to leave the cores to seed 1, so they give no figure, and the results
file lists them.

.. image:: records/spectrum.png

Boxcar response
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - Rejection of a 1 MHz tone, worst phase and sample, bank A
     - 60.2 dB
     - 61.3 dB
     - 58.5 dB
     - CI, notch
   * - Rejection of a 1 MHz tone, worst phase and sample, bank B
     - 60.1 dB
     - 60.8 dB
     - 58.7 dB
     - CI, notch
   * - Depth at 1 and 3 MHz, worst phase, worst of 20 draws (nominal array)
     - 61.6 (62.1) dB
     - 62.9 (63.5) dB
     - 60.1 (60.6) dB
     - records
   * - Depth at 2 MHz, worst phase, worst of 20 draws (nominal array)
     - 67.0 (69.1) dB
     - 68.2 (70.6) dB
     - 65.8 (67.6) dB
     - records

The notch row is measured at transistor level on the shared DAC-node voltage, for each bank in
turn with the other bank's controls held low, and the worse bank is judged. The curve below is
the model's, from DC to 4 MHz. The depth is about 60 dB rather than unlimited because the
neighbouring capacitors of a bank couple by about 4 fF on the extracted array, and the 1 and
3 MHz depths are equal because the four-sample response is symmetric about 2 MHz.

.. image:: records/boxcar.png

Hold and settling
-----------------

While a bank is shared onto the DAC, the other bank's plates follow the input. The share and
calibration switches are NMOS devices held with their gates at VSS, so they stay off for plates
anywhere from 0.2 to 1.6 V. The held node moves by 0.054 LSB over 22 cycles at ff, 125 C and
1.62 V with the other bank's plates at 0.2 and 1.6 V (CI, ``hold_droop``, budget 0.25 LSB). One
cycle after an MSB step the node is within 0.0013 LSB of the value that its charge balance
predicts at slow_cold (CI, ``settling``, budget 0.25 LSB).

Device ratings
--------------

Every MOS device of waksar is a 1.8 V device, and the supply reaches 1.98 V, so 1.98 V is the
rating at every instant. Three mechanisms wear a device out, and each has its own terminal
pairs:

- Gate oxide. Gate to source and gate to drain within 1.98 V always. Gate to bulk counts only
  while the gate does not invert the channel, that is while an NMOS gate is not above the lower
  of source and drain (a PMOS gate not below the higher). Under inversion the channel lies
  between the oxide and the bulk, and the excess drops across the depletion layer. A
  bootstrapped NMOS in the substrate, whose gate stands at the input plus the boost while it
  conducts, is therefore within its rating.
- Channel. Drain to source within 1.98 V always.
- Junctions. Source and drain to bulk within 5.5 V reverse and 0.3 V forward. The 1.8 V NMOS
  model puts the junction's breakdown at 11.7 V (``bvs`` of the kit's model cards), and the kit
  rates the diodes of the same junctions (sky130_fd_pr__diode_pw2nd_05v5 and pd2nw_05v5) at
  5.5 V. The kit fits the FET model only up to 1.95 V of reverse body bias, so what the
  simulation shows of the turn-off devices of the boosted switches, whose drains sit about
  3.3 V above the substrate while the switch is on, is extrapolated.

The ``overstress`` bench reads every MOS device of every analog block from the netlist that
the run simulates and runs each block in a fixture of its own, loaded as the converter loads
it. The sampling fixture holds one sampling line with its driver, both switches of a capacitor,
inputs from 200 ohm with the other switches on the input node, and plates with the bank
capacitor and the off share and calibration devices. It starts the plates at 0.75 V and at 0 V
with inputs of 1.5, 1.6 and 1.75 V. The share fixture holds both sides' share switches with
their boosters and driver onto reset DAC nodes, and one bank's calibration switches onto vcm
through 10 kohm, with plates alternating between the input and its mirror, held, from 0.75 V
and from 0 V. The comparator fixture runs decisions both ways through an ideal search of 0.34
of full scale and of full scale, at the search's strobe rate and at the conversion's, with the
trim code and its drivers changing every frame. The DAC fixture steps the largest, a middle and
the smallest bit with their drivers and resets the node, from shared levels of 0.625, 1.05 and
1.475 V. The bias fixture raises the supplies from zero in 1 and in 100 ns. Every fixture runs
with the supply at 1.98 V at ff and at ss, at -40 and at 125 C, and each case must show that it
ran (plates starting where it puts them, DEC taking both levels, the bias node rising).

The table gives each fixture's worst over its cases and the four runs, from the CI run of commit
ed0f2ce (``overstress``), with the device and pair of the oxide-or-channel figure. All figures
are in volts, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 14 38 16 16 16

   * - Fixture
     - Oxide or channel (limit 1.98)
     - Gate to bulk under inversion
     - Junction reverse (limit 5.5)
     - Junction forward (limit 0.3)
   * - sampling
     - 2.065, lift device, drain to source, ss, -40 C, 1.75 V input
     - 3.398
     - 3.398
     - 0.279
   * - share
     - 2.071, calibration booster's hold-enable device, gate to source, ff, -40 C, empty plates
     - 3.262
     - 3.262
     - 0.233
   * - comparator
     - 2.070, release line's pull-down, drain to source, ss, -40 C, conversion rate
     - 2.070
     - 2.070
     - 0.090
   * - dac
     - 2.026, reset driver's true output, drain to source, ss, -40 C
     - 2.026
     - 2.026
     - 0.046
   * - bias
     - 0.817
     - 0.817
     - 0.817
     - 0.000

The junctions are within their ratings in every block. The oxide and channel row is not met and
stands in ``signoff/pending``. Its worst, 2.071 V at ff and -40 C, is the gate to source of the
calibration booster's hold-enable device when the calibration switches close onto empty plates,
as at the first calibration after power-up, and pull vcm down with them. The other peaks are
kicks of 10 to 90 mV past a rail on rail-to-rail nodes, where an inverter's own gate overlap
and channel charge carry its input edge onto its output: the comparator's release and clock
lines (2.070 V at ss, -40 C), the sampling switch's lift device when the low side's input is
0.05 V (2.065 V at ss, -40 C) and the drivers' true outputs (up to 2.03 V). On the circuits of
commit 62a64ca, before these mends, the same fixtures read 2.24 V (the sampling switch's
turn-off device at ss, -40 C), 2.33 V across the SR latch's stack, and 0.38 V forward on the
calibration booster's charge device with empty plates.

Crossings of the operating range
--------------------------------

The locked corners pair the slow process with the low supply and the fast one with the high
supply. ``make crossed`` runs the shortest bench of each block and the whole converter at the
crossings that they leave out, outside CI. The figures below are from one such run on commit
62d5999, whose circuits are those of the CI run above. Its configuration held the mismatch
samples of trim (20) and notch (5) at the first crossing only, so those rows at the other three
come from ``signoff sim`` runs of the same configuration and commit, which now lists every
crossing for them.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, -40 C, 1.62 V, low R and C
     - ff, 125 C, 1.98 V, high R and C
   * - Worst code error, convert (limit 16 LSB)
     - 2 LSB
     - 7 LSB
     - 8 LSB
     - 3 LSB
   * - End-point linearity error (limit 2 LSB)
     - 0.527 LSB
     - 0.242 LSB
     - 0.178 LSB
     - 0.201 LSB
   * - Model against transistors (limit 1 LSB)
     - 0.447 LSB
     - 0.112 LSB
     - 0.048 LSB
     - 0.120 LSB
   * - Trim steps to spare, 20 samples (at least 1)
     - 23
     - 24
     - 22
     - 25
   * - Notch rejection, 5 samples (at least 34 dB)
     - 60.3 dB
     - 58.9 dB
     - 58.0 dB
     - 61.6 dB
   * - Input-referred noise, .noise estimate (at most 1.1 mV)
     - 0.241 mV
     - 0.406 mV
     - 0.258 mV
     - 0.364 mV
   * - Hold droop (at most 0.25 LSB)
     - 0.004 LSB
     - 0.061 LSB
     - 0.003 LSB
     - 0.032 LSB
   * - Bit-cycle settling (at most 0.25 LSB)
     - 0.0012 LSB
     - 0.0016 LSB
     - 0.0010 LSB
     - 0.0015 LSB
   * - Bias start-up (at most 1000 ns)
     - 12.6 ns
     - 10.4 ns
     - 9.2 ns
     - 13.9 ns
   * - Power while converting
     - 0.430 mW
     - 0.412 mW
     - 0.367 mW
     - 0.518 mW

Every figure meets its limit at every crossing. Two parts of that run did not give a figure.
The convert bench's post script took its sequencer Liberty by corner name and stopped at
ff, 125 C and 1.62 V, so the code error and power of that column were read by the corrected
script from the run's own record. The calibration bench was stopped at all four crossings
before it finished, to leave the machine to the CI run, so the offset after calibration is not
measured there. The re-enable bench holds it at ff, 125 C and 1.62 V in CI.

These crossings were run before the sampling switch got its weak pass device and smaller boost
capacitor, the switch driver its complement load and every analog block its mends for the device
ratings, and have not been run again since. The device ratings at ss, -40 C and 1.98 V, the
crossing where they are worst, are part of CI (section Device ratings).

Power and area
--------------

At tt the converter draws 0.466 mW while converting (CI, convert): 0.250 mW from VDD and VREF in
the transistors and 0.216 mW estimated for the synthesised sequencer from the run's own
activity. The figures are 0.374 mW at slow_cold and 0.629 mW at fast_hot. The transistors' share
rose by 9 uW with the switch drivers' heavier complement loads and the comparator's slower
latch edges. The sequencer's share
grew from 0.167 mW with the stored-trim start, whose synchroniser, stored copy and flags add 22
flip-flops on the free-running clock.

The drawn capacitor array occupies 69 218 um2 (``cap_array.area_um2`` of the array's sign-off),
3300 units of 2 x 2 um at a 3.6 x 5.0 um pitch, dummies included. The row pitch is set by the
1.34 um that Magic's rules keep between unrelated metal3 and a MIM. The routed sequencer occupies
5037 um2 of standard cells (flow). The rest of the converter is not drawn. From the device areas
of its schematics, with about three times their area for wiring and spacing, it is estimated at
0.035 mm2, so the converter is estimated at 0.11 mm2.

.. image:: cap_array.png

The array's own sign-off (``signoff/cap_array.toml``) finds no DRC error in the kit's KLayout
deck or in Magic's rules, matches the extracted array to its schematic, and reads an end-point
linearity error of at most 0.150 LSB for either bank shared onto the DAC and resolved through
the extracted capacitances alone (five mismatch samples at each corner).

Plots
-----

``doc/plots.py`` writes ``linearity.png`` from the output of the linearity bench at the three
corners of the CI run, and the plots under ``records/`` from ``doc/records/model_records.json``
and ``doc/records/spectrum.json``, which ``make records`` and ``make spectrum`` write.
``doc/cap_array_image.py`` draws the layout.
