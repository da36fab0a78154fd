waksar datasheet
================

waksar converts a differential input of 2.4 Vpp full scale, centred on 0.9 V, to a 10-bit
offset-binary code at 1 MS/s from a 32 MHz clock. Each code is the mean of four samples taken
250 ns apart, which places notches at 1, 2 and 3 MHz. The converter calibrates its comparator
offset at every rise of EN and raises READY 5.06 us later.

Every figure here comes from the schematic with estimated wire loads, because no block is drawn
yet. Unless a line says otherwise, the figures are those of the whole ``signoff run`` that
``.ci/run`` made in a fresh clone of commit d94fee3, and each names its bench. The corners are tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C).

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
     - -0.25%
     - -0.95%
     - +0.67%
     - linearity
   * - End-point linearity error
     - 0.049 LSB
     - 0.067 LSB
     - 0.131 LSB
     - linearity
   * - Worst code error, five DC levels with a 0.2 V, 1 MHz interferer
     - 1 LSB
     - 4 LSB
     - 4 LSB
     - convert

The gain moves over corners because the MIM units move with the capacitor corner (9.25, 11.24
and 7.52 fF a unit at tt, slow_cold and fast_hot, printed by the model bench) while the top-plate
straps of the bank capacitors, about 52 fF each, do not.

.. image:: linearity.png

Offset
------

Before calibration the comparator's offset at the DAC node lies between -2.59 and +2.14 mV in
the 20 mismatch samples of the trim bench at every corner, which is up to 2.2 LSB at the input. The trim
step is 0.32 mV at tt (0.28 at slow_cold, 0.36 at fast_hot), and at least 22 steps remain at
the nearer end of the range once the offset is nulled.

After calibration the 511/512 transition of each bank lies within 0.75 LSB of zero in every
sample of the calibration bench (three mismatch samples at each corner). That bench brackets the
transition with inputs of -0.75 and +0.75 LSB on each bank, so 0.75 LSB is the finest bound it
can give. Its transistors are noiseless. The trim codes found were 30 to 34.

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
     - 0.347 mV
     - 0.286 mV
     - 0.433 mV
     - noise
   * - Comparator noise at the DAC node
     - 0.097 mV
     - 0.070 mV
     - 0.137 mV
     - noise
   * - SNDR, 20 kHz at -1 dBFS, worst of 10 mismatch draws
     - 59.7 dB
     - 60.0 dB
     - 59.3 dB
     - model
   * - Rejection of a 1 MHz tone, worst phase and sample
     - 78.0 dB
     - 64.5 dB
     - 79.6 dB
     - notch

The SNDR is a figure of the behavioural model, with its unit capacitance, array and noise taken
from block simulations at the same corner.

.. image:: boxcar.png

Power and area
--------------

At tt the converter draws 0.424 mW while converting (convert bench): 0.238 mW from VDD and VREF
in the transistors and 0.186 mW estimated for the synthesised sequencer from the run's own
activity. The figures are 0.339 mW at slow_cold and 0.588 mW at fast_hot.

The area is not known until the array is drawn. The plan estimates 0.07 mm2, most of it the
capacitor array of 2976 units and its dummies at a 3.6 um pitch. The routed sequencer occupies
4640 um2 of standard cells (flow).

The plots are written by ``doc/plots.py`` from the output of the linearity bench at the three
corners (``signoff sim`` runs of the same circuits, whose figures equal those of the CI run) and
from the model.
