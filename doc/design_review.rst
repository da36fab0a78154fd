Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and were asked to break it with worked cases. A second reading of
the plan added two cases (R2-1 and R2-2), and a review of the first working converter added six
more (R3-1 to R3-6), with the share-switch leakage measured on the landed netlists. A review of
the drawn array and the boosted switches added R4-1 to R4-4, with two short simulations of the
switches, and a review of the stored-trim start and the power plan, by hand calculation, added
R5-1 to R5-5. A review of the stored-trim start as built and of the device ratings, with short
simulations of the comparator and a split of the switch fixture's waveforms by terminal pair,
added R6-1 to R6-6, of which R6-1 to R6-4 are covered here. The last column names the row or test of this project that covers the case, or
says that the part is not built or the row is not met.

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
   * - R4-1
     - The sampling switch's boosted gate rose in a few hundred ps while the plate followed in
       about 1 ns, so the main device saw 2.25 V from gate to plate when it closed onto a 1.6 V
       input from a plate at 0.75 V (2.79 V from a plate at 0 V with a 1.75 V input) at ff,
       1.98 V, 125 C.
     - breaks the 1.98 V rating
     - A weak pass device in the booster, so the gate line rises in about 2 ns and the plate
       keeps up. The main device now sees at most 1.76 V.
     - ``overstress`` project row at fast_hot, -40 and 125 C (still in ``signoff/pending``
       for the cases below)
   * - R4-2
     - The turn-off device Xoff conducts once the track line falls a threshold below VDD, with
       2.27 V drain to source (2.39 V with a 1.75 V input).
     - breaks the 1.98 V rating
     - A smaller boost capacitor brings it to 2.07 V at -40 C. Not mended yet.
     - ``overstress`` row, not met (``signoff/pending``)
   * - R4-3
     - The notch and hold-droop benches drove bank A only, while bank B has other neighbours in
       the drawn array.
     - risks notch
     - The notch bench runs both banks and prints the worse.
     - ``notch`` row (both banks, five samples, three corners)
   * - R4-4
     - The share booster's pass device reached 1.983 V source to drain at ff, 1.98 V, 125 C.
     - at the rating
     - The overstress bench reads every device of the share and calibration cells. The booster
       reaches 2.02 to 2.07 V on its pass device, timing inverters and hold device. Not mended
       yet.
     - ``overstress`` row, not met (``signoff/pending``)
   * - R5-1
     - A switched preamplifier tail must be on a full cycle before each strobe, and gating the
       listed sequencer groups saves about 61 uW, so the power plan came to 0.23 mW against its
       own 0.2 mW.
     - misses the power goal (the 0.9 mW limit is safe)
     - Preamplifier budget of 40 uW with the tail on one cycle per decision, and the DAC
       registers gated too.
     - not built yet (switched tail and clock gating); ``power`` row at 0.9 mW
   * - R5-2
     - READY came from the search flag, and a conversion without it was a lost state, so a
       stored start that skipped the search would be thrown back to idle after frame 0.
     - no stored start would work
     - A ``loaded`` flag, set only by a check that keeps the code, raises READY beside
       ``searched``, and the lost-state check accepts either.
     - ``logic_bench`` cases (kept codes through several conversion frames, forced states with
       and without ``loaded``); ``convert`` and ``linearity`` benches keep the stored centre
       code at every corner and fail if it is not kept
   * - R5-3
     - A code found at slow_cold and used at fast_hot can leave 1.16 LSB, because the trim step
       follows the release transient and the pair's mismatch does not.
     - breaks offset
     - The stored code is checked at every start, on the calibration node itself.
     - ``offset`` row (full search, ``calibration`` bench); ``reenable_offset`` (a rejected code
       followed by the search); logic bench cases for codes two steps off
   * - R5-4
     - Nothing checked TRIM_IN, so a memory that was never written (63) gave up to 12 LSB of
       offset with READY high.
     - breaks offset
     - 16 votes one step below and 16 one step above TRIM_IN, the half step on, the code kept
       only if they bracket the null, 0 and 63 always rejected, TRIM_IN and TRIM_LOAD taken
       through the EN synchroniser and captured at the start.
     - ``logic_bench`` cases (63, 0, codes two steps off, inputs changed before READY); the
       re-enable bench's second start with TRIM_IN at 63 (``reenable_offset`` and the project
       row ``stored_ready``)
   * - R5-5
     - A frame-counter clock enable of "cycle 31" would never reload the counter after a lost
       state.
     - stuck sequencer
     - Each gated group is enabled whenever its next value differs from its present one.
     - not built yet (clock gating)
   * - R6-1
     - The ``overstress`` row counted gate to bulk of the boosted NMOS devices while their
       channel conducts (3.36 V at ff, 1.98 V, -40 C, 1.75 V input), which no oxide sees, and
       held junctions to the oxide's rating. It read no comparator, DAC driver, reset switch or
       bias device.
     - the row could not close, and most devices were never read
     - Oxide pairs (gate to source and drain always, gate to bulk only without a channel) and
       the channel within 1.98 V, junctions within 5.5 V reverse and 0.3 V forward, every MOS
       device of every analog block read from the netlist, each block in its own fixture.
     - ``overstress``, ``junction_reverse`` and ``junction_forward`` rows at ff and ss, 1.98 V,
       -40 and 125 C; the reader's tests on known waveforms (``tests/test_overstress.py``).
       ``overstress`` is not met and stands in ``signoff/pending``
   * - R6-2
     - The switches reached 2.04 to 2.07 V with the corrected pairs: the share and calibration
       boosters' delay and level devices at turn-on, the sampling switch's charge and pass
       devices at opening, its turn-off device (2.24 V at ss, 1.98 V, -40 C) and its
       bottom-plate device at 125 C.
     - breaks the 1.98 V rating on every sample
     - One booster cell with a short pull-up into a larger load on its delayed node, slower
       release edges and a bottom-plate load; a low-Vt turn-off device with a smaller boost
       capacitor; a wider charge device that brings the boost node down with the gate; a driver
       complement slowed by its load.
     - ``overstress`` row, fixtures ``sampling`` and ``share``; not met (2.071 V, the
       calibration booster with empty plates, and kicks past the rails)
   * - R6-3
     - The comparator was outside the rating and no bench read it: the SR latch's stacked device
       held 2.19 V while its stack node floated at -0.205 V, and the StrongARM reset kicked a
       latch node to 2.135 V.
     - breaks the 1.98 V rating on every decision
     - Stack nodes held from VDD while the lower device is off; an equaliser and a later, slower
       reset for the StrongARM latch; slower latch output edges; trim switches to VDD.
     - ``overstress`` row, fixture ``comparator`` (both strobe rates, decisions both ways, inputs
       up to full scale); not met (kicks of up to 90 mV past a rail on the release and clock
       lines)
   * - R6-4
     - The drains of the three turn-off devices sit 3.24 to 3.36 V above the substrate, past the
       1.95 V of reverse body bias to which the kit fits the 1.8 V FET's model.
     - unrated if the FET's own limit is taken
     - Held to the kit's 5.5 V diode rating of the same junction. The datasheet says that the
       model is extrapolated there.
     - ``junction_reverse`` row
