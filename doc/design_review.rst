Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and were asked to break it with worked cases. A second reading of
the plan added two cases (R2-1 and R2-2), and a review of the first working converter added six
more (R3-1 to R3-6), with the share-switch leakage measured on the landed netlists. Every fix
below is in the design. The last column names the row or test of this project that covers the
case, or says that the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One share switch per bank side shorted the four capacitors of a side, so each track
       window overwrote the last sample. A 1 MHz tone passed at 0 dB and the 0.2 V interferer
       gave up to 85 LSB of code error.
     - blocks notch, function
     - One share switch per capacitor, each bank capacitor on its own top-plate net in
       ``cap_array``.
     - ``notch`` row (five mismatch samples, three corners), ``function_tt`` and ``function``
       rows (``convert`` bench, 1 MHz interferer on every level)
   * - 2
     - A six-bit trim acting through the release transient, with the step met at fast_hot,
       covered only 5.5 to 7 mV at slow_cold against a 20-run worst offset near 8 mV.
     - risks trim_range
     - Input-pair area for a 2 mV offset sigma, range of 7 mV plus one step at the weakest
       corner, step at most 0.4 mV at the strongest.
     - ``trim_range`` row, 20 mismatch samples at tt, slow_cold and fast_hot, with the step and
       the offset printed beside the spare steps
   * - 3
     - A zero input sits on the 511/512 transition, so a single code read cannot bound the
       offset, and calibration at 0.75 V nulled a decision that does not set the transition.
     - blocks offset
     - Calibration shares a bank holding VCM on both sides and repeats the MSB decision. The
       bench brackets the transition with inputs at -0.75 and +0.75 LSB.
     - ``offset`` and ``calibration_time`` rows (``calibration`` bench, three mismatch samples
       at three corners)
   * - 4
     - A search that keeps a bit on 9 of 16 truncates, so the residual lay between zero and one
       step, and noise pushed it to 0.58 LSB.
     - risks offset
     - A half-step element (``half``) is switched in during the search only, so the search
       rounds.
     - ``logic_bench`` (seeded noisy comparator, residual within half a step); the transistor
       bench is noiseless and says so; noise in the model is not built yet
   * - 5
     - Nine single codes with an end-point fit carry up to 0.88 LSB of quantisation, enough to
       break the model agreement alone.
     - risks model_agreement, linearity
     - Each point is the code plus the final DAC-node residue, limited to one LSB.
     - ``linearity`` and ``model_agreement`` rows; pytest cases of the residue reading
   * - 6
     - The share switch sits in series with every DAC step, and at about 2 kohm it left
       2.1 LSB at the next strobe.
     - risks linearity
     - Driver and share path each at most 1 kohm at slow_cold, met by width.
     - ``settling`` row of the project at slow_cold; ``linearity`` at slow_cold
   * - 7
     - The first code after READY came from a bank left at the calibration state and was
       flagged valid.
     - risks offset reading
     - Calibration ends with a DAC reset, and DVALID marks only codes of banks sampled after
       EN rose and shared onto a reset DAC.
     - ``logic_bench``; the ``calibration`` bench reads only flagged codes
   * - 8
     - The planted majority-of-8 fault differs only on an 8-of-16 tie, which a deterministic
       comparator model never produces.
     - fault not caught
     - The logic bench draws decisions from a seeded noisy model and adds directed ties.
     - ``majority_of_eight`` fault entry against ``logic_bench``
   * - 9
     - .noise sees the preamplifier but not the latch, and the budget had no corner.
     - risks noise
     - Latch noise from its input pair, referred through the preamplifier gain, with the
       0.45 mV budget held at fast_hot.
     - ``noise`` row at every corner
   * - 10
     - The power row read only the transistors, while the sequencer runs in d_cosim and draws
       nothing there.
     - risks power
     - The convert bench adds an estimate of the synthesised sequencer's power from the same
       run's activity and prints both parts.
     - ``power`` row (``convert`` bench and its post script)
   * - 11
     - Every enable calibrates first, so the longest run is linearity, not convert.
     - minor
     - Benches keep to the simulated times listed in the README.
     - CPU times recorded in the README
   * - R2-1
     - The trim only acts while the preamplifier output moves, so the latch fires before the
       preamplifier settles. Its gain at that moment is below the settled gain, and noise
       referred through the settled gain reads low.
     - risks noise, sndr
     - The noise bench takes the decision time and the preamplifier gain reached then from a
       transient, and refers latch and preamplifier noise through that gain.
     - ``noise`` row; the model bench takes its comparator noise from the same computation
   * - R2-2
     - Conversions alternate banks, so bracketing the transition with four levels spread over
       both banks can hide an offset of 1.3 LSB in one bank.
     - risks offset
     - Each bank sees -0.75 and +0.75 LSB, the transition is bracketed for each bank, and the
       worse bound is printed.
     - ``offset`` row (``calibration`` bench)
   * - R3-1
     - The off share switch was a low-Vt PMOS with its gate at VDD, reverse-biased only by VDD
       less the plate voltage. Four of them moved a held DAC node by 56 mV in 700 ns at ff,
       125 C and 1.62 V, and linearity read 5.9 LSB there. The calibration switches had the
       same PMOS.
     - blocks linearity, function, notch inside the specified range
     - Share and calibration switches are NMOS devices whose gate a local booster lifts about
       0.9 VDD above the DAC node (or VCM) when on and holds at VSS when off. The DAC reset PMOS
       is a standard-Vt device. The bank capacitors were resized for the new junctions.
     - ``hold_droop`` project row at fast_hot with VDD at 1.62 V (plates of the other bank at
       0.2 and 1.6 V); ``settling`` at slow_cold; the crossed-corner runs of ``make crossed``
   * - R3-2
     - Bank B was never parked, so through the search it held what it sampled before EN fell
       and it sampled the live input while bank A's last votes ran.
     - risks offset
     - Bank B sits on VCM from the first calibration frame to the end of the search and samples
       in a sixth calibration frame, after the last vote.
     - ``reenable_offset`` project row at fast_hot with VDD at 1.62 V; logic bench cases for the
       parked bank and a full-scale re-enable
   * - R3-3
     - The mode register had a code with no way out, and READY followed the next mode whether
       or not a search had run.
     - minor (power-up)
     - Every unreachable state returns to idle, READY comes from a flag that only the last
       search step sets, and the datasheet asks for EN low until VDD, VREF and CLK are up.
     - ``logic_bench`` cases for forced unreachable states and an EN glitch mid-search
   * - R3-4
     - The settling deck compared the node 31 ns and 120 ns after the step, so a restore slower
       than about 100 ns read as settled.
     - minor
     - The node at the strobe is compared with the final value that the charge balance of the
       node predicts.
     - ``settling`` row
   * - R3-5
     - The noise estimate wired the comparator and its trim in its own deck, so a fault planted
       in the shared netlist never reached the noise row.
     - maintenance
     - The noise decks instantiate ``netlist/comparator_trimmed.spice`` from the bench's own
       tree.
     - ``noise`` row
   * - R3-6
     - The trim bank netlist was 600 lines of repeated units with nothing to write them.
     - form
     - ``cells/trim_bank.spice`` is written by ``cells/trim_bank.py``, and a test keeps the two
       equal, as for the capacitor array.
     - ``tests/test_generated.py``
