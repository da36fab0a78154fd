Design failures
===============

Each entry is a failure met while building waksar, with its cause and the fix that stands.

Bootstrap switch bled its boost capacitor at turn-off
   The first turn-off pulled the pass device's gate down together with the bottom plate, so the
   boost node fell 0.55 to 0.8 V below VDD and the input dipped by 40 mV. A PMOS now pulls that
   gate to VDD at turn-off, and the driver's slow complement grounds the bottom plate only after
   the switch gate is down.

Sampling-network noise read 4 uV at slow_cold
   The .noise operating point left the sampling switch off, because the boost capacitor holds no
   charge at DC. The tracking state is now analysed with the input at 0.3 V, where the unboosted
   gate still conducts.

Every clock edge reached the sequencer twice
   An adc_bridge with in_low below in_high passes 0, x, 1 on a rising input, which Icarus counts
   as two rising edges. The bridge now has a single threshold at VDD/2.

A 51-bit output vector never updated in ngspice
   The Icarus bridge of d_cosim handles ports of at most 32 bits. The co-simulation wrapper now
   has two output vectors of 31 and 20 bits.

Clock tree power of the routed sequencer
   The first flow run built its tree from clkbuf_16 cells, 77 uW at the slow corner. The buffer
   list is now clkbuf_4 alone, 44 uW, with positive slack.

Icarus crashed on the logic testbench
   Block-local declarations with initial values inside automatic functions made Icarus fault.
   They were moved to the top of the functions.

Zero-width strobe in the logic testbench
   With EN falling exactly on a clock edge, the zero-delay simulation produced a strobe of zero
   width that the bench counted. The bench now drops EN a few ns after the edge. The sequencer
   is unchanged.

Whole-converter transient did not finish
   With reltol of 1e-4 for every simulation, 2 us of the whole converter had not finished after
   10 CPU minutes. The kit's default tolerance takes 0.9 CPU minutes a microsecond.

Converter gain 4.4% high
   The first convert run at tt read codes 84 and 939 for -0.96 and +0.96 V (ideal 102 and 921),
   an error of 18 LSB against the limit of 16. The top-plate strap of a bank capacitor and the
   junctions of its three switches, about 52 fF, hold sampled charge too, while the same load on
   the DAC node cancels out of the code. Each bank capacitor is now 122 units, so the sampled
   capacitance of a bank side equals the DAC's 512 units again.

Multi-finger switch stopped ngspice
   A 16-finger switch with 0.42 um fingers stopped the simulation with a negative Eta0, because
   ngspice picks the kit's model bin by total width and evaluates it per finger. Switches are
   now single-finger devices with their junction areas written out.

Comparator hysteresis of 1 mV
   The NAND SR latch loaded the StrongARM nodes with a capacitance that depends on the held
   state, so dec kept its old value for inputs up to 0.95 mV. Two inverters per side now sit
   between the latch and the SR latch, and the hysteresis is below 1 uV.

Trim step twice the estimate
   The first trim bank gave 0.46 mV a step at tt, because a code step moves a cell on both
   sides. A three-unit shunt in every cell and a five-unit fixed load bring the step to 0.28,
   0.32 and 0.36 mV at slow_cold, tt and fast_hot.

Half step left a systematic offset
   Without a matching cell on the P side the half-step cell left an offset near -0.6 mV, and an
   attenuated half cell gave 0.22 of a step in place of 0.5. The half step is now one unit cell
   on the N side, matched by an always-off cell on the P side.

Preamplifier loads never conducted
   Diode loads of the standard pfet_01v8, with a threshold near 1 V, did not conduct at the
   preamplifier current, so the outputs fell to 0.5 V after each decision and the pair entered
   triode. The loads are low-Vt PMOS of 8/1 um.

Latch clock delay spread 2.4 times over corners
   The next inverter tripped near 0.5 V with a 1.1 V PMOS threshold at -40 C, which put the
   latch 3.1 preamplifier time constants after release at slow_cold. A low-Vt PMOS of 0.35 um
   length and a smaller delay capacitor give 1.2 to 2.0 time constants.

Latch too fast for the time step
   With a short StrongARM tail (4/0.15 um) the latch resolved in 50 ps, and time steps of 50 ps
   or more gave wrong decisions (3 of 20 tt samples showed a negative trim step). A 0.5/1 um
   tail spreads the integration over about 1 ns.

Linearity deck lost its sequencer
   The linearity command wrote its own deck, and the `$ROOT` inside the included sequencer
   netlist reached ngspice unexpanded. ngspice only warned that the co-simulation had no ports,
   and no code was flagged. The bench now inlines the project's netlists as signoff does for
   decks, and the deck runner fails on that warning.

Calibration bench read no trim code
   A `>` inside a `let` of the control section is taken as output redirection, so the trim code
   came out as zero. The comparison is now written with `gt`.

Flipped array units landed off their rows
   Magic's getcell puts the lower left corner of a cell's fixed box at the cursor, and the MIM
   generator's fixed box leaves out the unit's bottom-plate contact. Turned over for the N side,
   every unit sat 1.46 um low, its strap landed on the bottom-plate stubs and LVS found the N
   bottom plates shorted together. The script now places each orientation with its own corner.

Top plates of neighbouring rows coupled
   In trial extractions a row's top-plate strap coupled 0.13 fF a unit into the bottom-plate
   stubs of the row below it, so the top DAC row of each side would have lost that share of its
   weight, and a bank strap beside a DAC row coupled into the DAC node. A vss shield in metal4
   now runs between every pair of rows. The bank top plates now couple 0.13 fF at most into a
   DAC node, and the two A0 rows that meet at the centre line couple 2.2 fF.

MIM contacts split under the strap vias
   Magic's rules reported 290 MIM contacts narrower than 0.32 um, all under the via4 that takes
   a strap up to its metal5 exit. Magic splits a MIM contact where another via lands on it, so
   the exit vias now sit on the strap between two units.

Via2 enclosure at the ends of the bottom-plate wires
   A via2 at the very end of a metal2 wire had less than 0.085 um of metal2 on two adjacent
   sides (KLayout via2.5, Magic via2.4a). Every wire now runs 0.1 um past its end vias.

Bank gain 2.2% high on the extracted array
   The sharing bench read a full-scale gain 2.2% high at tt with 122 units. The extraction gives
   each bank capacitor about 73 fF of strap and lines beyond its units' own share, and its three
   switches add 11.6 fF, against the 52 fF estimated before layout. Each bank capacitor is now
   119 units, which leaves -0.18% at tt, -1.26% at slow_cold and +1.22% at fast_hot.

Short-MSB fault stopped the model
   The planted 248-unit MSB leaves eight units as dummies with floating plates, and the model's
   netlist reader refused their nets, so the fault run crashed instead of failing its row. The
   reader now folds floating metal into the capacitance between the ports that it couples.

Bank B left unparked through the search
   Bank B had its calibration switches tied off, so through the 3.4 us search it held whatever
   it sampled before EN fell, and it sampled the live input in the last calibration frame while
   bank A's final votes ran. Through the leaky share switches that moved the search node. With
   full scale held in bank B and on the input, the re-enable bench, timed for the five frames
   of that sequencer, read 10 mV on the search node at fast_hot and 1.62 V, a trim code of 0,
   and codes 501 and 502 for -0.75 and +0.75 LSB.
   Bank B now sits on VCM from the first calibration frame to the end of the search, and because
   the last vote falls at cycle 142, inside frame 4, it samples in a sixth frame. The same bench
   now reads 4.6 uV, a trim code of 31 and 0.75 LSB. Calibration takes 6 us, and READY and the
   first code come 1 us later than before.

Sequencer could stay in a mode it never enters
   The two-bit mode had a fourth code with no way out, and READY followed the next mode whether
   or not a search had run. Every unused code, a calibration frame beyond the last and a search
   flag that disagrees with the calibration count now send the sequencer to idle, which clears
   what reset clears and starts a new calibration. READY comes from a flag that only the last
   step of a search sets. The search position is decoded from the calibration count, so no
   search register can disagree with it, and the mode register keeps its encoding through
   synthesis, where a recoded state machine would lose the unused code.

Off share switches leaked at 1.62 V and 125 C
   The share switch was a low-Vt transmission gate whose off PMOS had its gate at VDD, so a plate
   near 1.5 V left it reverse-biased by only 0.12 V at 1.62 V. At ff and 125 C the held node of
   the converting bank drifted by hundreds of LSB, while the fast corner at 1.98 V hid it. The
   share switches are now NMOS devices with their gate bootstrapped to the DAC node when on and at
   VSS when off, which keeps them 0.2 V beyond cut-off at any supply. The hold_droop row watches
   it at ff, 125 C and 1.62 V.

Calibration and reset switches leaked too
   A low-Vt PMOS with its gate at VDD passed 0.37 uA from a 1.6 V plate to VCM at ff, 125 C and
   1.62 V, and the reset PMOS passed 2 nA into a node held at 1.35 V. The calibration switches
   now use the share switch's booster referred to VCM, and the reset PMOS is a standard-Vt device.

Share booster pulled its bottom plate below VSS
   The first booster opened its pass device from the share line, as the sampling switch does.
   With the bottom plate already released it was dragged to -0.6 V, and holding it at VSS any
   longer would have drained the shared charge through the follower. The gate line is now lifted
   first, and the pass device opens only once the follower holds the bottom plate.

Share booster overstressed its devices at turn-off
   Pulling the gate line straight into the falling share line put 2.3 V across the off device and
   discharged the boost node to 0.6 V under VDD, which forward-biased the charge device's drain
   into its well. The bottom plate is now grounded first with the pass device on, then the pass
   device closes, and only then is the gate line pulled down.

Calibration devices lagged their boosted gate
   With 0.42 um devices the plates charged more slowly than the gate rose, and at fast_hot a plate
   starting at 0.2 V saw 2.07 V to its gate. Devices of 2 um follow the gate within VDD.

Settling deck read a slow restore as settled
   The deck compared the node 31 ns and 120 ns after the MSB step, so a restore slower than about
   100 ns looked settled. It now compares the node at the strobe with the final value that the
   charge balance predicts from what the plates, the MSB bottom plate and VREF still owe the node.
   With 4 um long share devices it reads 194 LSB, where the previous comparison read 152 LSB.

Bank gain moved again with the boosted share switches
   The new share and calibration switches hang 4.9 fF on each bank top plate at tt, against
   11.6 fF for the transmission gates, and the sharing bench then read -0.70% of gain at tt with
   119 units. The sharing bench's junction deck also had to follow the new cells, which serve
   four and eight plates. Each bank capacitor is now 120 units, two rows of 60, which leaves
   +0.18% at tt, -0.91% at slow_cold and +1.46% at fast_hot and puts both banks on the centre
   of their side.

Booster timing nodes kicked past the rails
   The share line's edges coupled onto the small timing nodes of the booster and pushed one of
   them 0.26 V past VDD at slow_cold. A load of about 20 fF on each keeps them within 0.07 V.

Convert bench stopped at a crossing of the operating range
   The sequencer power estimate took its Liberty by corner name and knew only the three locked
   corners, so at ff, 125 C and 1.62 V the convert bench's post script exited without a figure.
   The Liberty is now chosen by the process corner (tt, ss, ff), which every corner has.

Mismatch samples ran at one crossing only
   The crossed configuration gave the trim and notch rows their samples without naming corners,
   and signoff ran the samples at the first crossing alone. Both rows now list every crossing.

Trim bench read a half step of zero
   The first version of the half-step bisection chose its case with ``if $point eq 16half`` in
   the control block. ngspice evaluated that as true for every point, so all three bisections ran
   with the half step on, the half step read 0 mV and the offset moved by half a step. The
   points are now numbers (116 stands for code 16 with the half step) and compared with ``=``.

The SNDR reading lost the tone of a 64-conversion record
   The spectrum record has its tone in bin 1 of 64 conversions, and sndr_db first applies a Hann
   window, which spreads the tone over bins 0 to 2, and then zeroes bins 0 to 3. A record that
   the coherent reading puts at 60.7 dB read 1.1 dB. The record is now read by
   coherent_sndr_db, without a window and with every bin but DC and the tone as noise.

signoff runs no fewer than two mismatch samples
   The spectrum chunks were to run at one fixed seed, but a row with samples needs two or more,
   and so does --samples. The record is taken at seeds 1 and 2, and seed 1 must be complete. In
   the first record the seed-2 runs were stopped early to leave the cores to seed 1, so that record
   holds seed 1 alone and lists the eight runs that gave no result.

A 5 ns step limit blurred the notch
   With KLU and a 5 ns step limit the notch bench read 41.9 to 63.0 dB over the five samples at
   tt, where the default solver reads 60.1 to 61.1 dB. The step limit lets the integration error
   at a sampling edge reach tens of microvolts, which is the size of the tone's residue. The notch
   deck keeps its 1 ns limit and takes KLU alone (59.9 to 60.9 dB).

A looser XSPICE truncation tolerance flipped the search
   XSPICE holds trtol at 1, and ``set xtrtol=2`` or ``3`` made the convert deck 1.2 and 1.3 times
   faster than KLU with a 5 ns step. In both runs the first search step voted 15 zeros of 16,
   where the default solver and KLU vote 0 of 16, and the trim, two codes and every later vote
   differed. The latch is not resolved accurately enough with that tolerance, so it is not used.

Bank B's controls did not move in the notch deck
   The first two-bank notch deck scaled the controls with E sources whose expressions held a
   parameter, and ``alterparam`` with ``reset`` did not reach those expressions, so bank A ran
   twice. The controls are now PWL sources whose levels are parameters, which ``reset`` does
   re-evaluate, and the bank loop runs over numbers (``foreach bank 0 1``), because a string
   compared with ``if $bank = b`` was read as a vector name.

Lost-state cases captured the old stored code
   The first logic-bench cases for unreachable states drove a new TRIM_IN at the moment they
   forced the state. Idle lasts one cycle, while the synchroniser needs two edges, so the fresh
   calibration took the old code. The interface asks for TRIM_IN and TRIM_LOAD to be held from
   before EN rises, and the cases now drive them three cycles ahead of the forced state.

Sampling switch overstressed its main device when it closed
   The pass device lifted the gate line to the full boost in about 100 ps, while a plate at 0 V
   follows through 200 ohm in about 1 ns, so the main device saw 2.79 V from gate to plate at
   ff, 1.98 V, 125 C with a 1.75 V input. A weak pass device (0.42/2) slows the gate line to
   about 2 ns and the main device now sees at most 1.76 V. A weak kick device did not work,
   because the pass and hold devices feed back on each other, and a weak follower left the
   bottom plate and the pass gate 0.15 V below ground.

Turn-off device of the sampling switch over its rating
   Xoff conducts only once the track line is a threshold below VDD, so it starts with about the
   input plus the boost, less VDD and a threshold, across it, which is worst cold and at low
   supply. It read 2.33 V drain to source at ff, 1.98 V, -40 C with a 1.75 V input. A slower
   source line cannot remove that, and a low-Vt device gave nothing measurable. A boost
   capacitor of 5 x 5 um in place of 8 x 8 um lifts the gate about 0.8 VDD above the input in
   place of 0.92, which brings Xoff to 2.07 V, still over 1.98 V, with the sampling switch's
   on-resistance at most 475 ohm at slow_cold. This is the first of the attempts on the
   ``overstress`` row, which stays in ``signoff/pending``.

Switch driver complement kicked past the rails
   The fast true output coupled through the complement's gate overlap onto the lightly loaded
   complement and kicked it 0.2 V past a rail at -40 C. A 4 x 4 um MIM (about 35 fF) on the
   complement output keeps it within 0.04 V.

Boosted devices against the substrate
   The overstress bench reads every terminal pair, the bulk too. The boosted NMOS devices of the
   sampling, share and calibration switches sit in the substrate, so gate to bulk reaches the
   input plus the boost, 3.36 V at ff, 1.98 V, -40 C. Their gate oxide is shielded by the
   inverted channel while they conduct, but the rating counts the pair all the same.

Isolated wells for the boosted switches moved the calibration node
   The second attempt on the ``overstress`` row put every boosted device in an isolated p-well
   tied to the bottom plate of its boost capacitor, which follows the switch's source while it is
   on and is grounded while it is off, gave the turn-off devices wells of their own on their
   source lines, widened the sampling switch's turn-off and charge devices, and softened the
   booster timing with longer devices and heavier loads. On the overstress bench alone that
   brought the worst pair from 3.36 V to 2.003 V (kicks of a few mV past the 1.98 V rail), with
   the notch, hold droop and settling rows met. In the whole sign-off, though, the calibration
   bench at slow_cold read the shared calibration node 5.3 to 6.2 mV off zero in all three
   mismatch samples (0.26 mV at most before), so the search ended on trim codes 53, 16 and 50
   and the 511/512 transition fell outside the bracket. The change was taken back, and the row
   stays in ``signoff/pending`` with the best figure of the design that stands (3.36 V). A
   calibration run of that version at slow_cold with the bank plates saved (two mismatch
   samples) shows where it goes wrong: both sides of bank A held the same voltage within 5 uV
   after the calibration frame, but when the share switches closed the DAC nodes landed about
   75 mV below the level that charge sharing gives, and 5.3 and 5.7 mV apart. The likely path is
   the share switch's well, tied to the boost capacitor's bottom plate, which sits near ground as
   the switch starts to close, so that the node's charge goes into it by an amount that the
   booster's mismatch sets. That path was not traced node by node. Two more parts are
   worth keeping in mind for the next attempt: the kit's pw2dn and ps2dn well diodes stopped
   ngspice's gear integration in the overstress deck, so the wells were simulated without their
   junctions, and a well switched by two extra devices floated at opening and dipped to
   -0.10 V.

Kicks past a 1.98 V rail
   Even with the wells, kicks of a few mV past a rail remained on rail-to-rail nodes of the
   drivers and the booster timing, through gate overlap and channel charge: 2.003 V at ff,
   1.98 V, -40 C, and 2.008 V with a 10 ps step and a tighter tolerance. An inverter whose input
   rises while its output sits at a 1.98 V rail couples its output past the rail before the
   pull-down takes over, so a limit equal to the highest supply leaves no room for any kick.

Third attempt: every analog block against the corrected rule
   The ``overstress`` bench now reads every MOS device of every analog block, each in a fixture
   of its own, and counts gate to bulk only while the channel is not inverted. On the landed
   circuits it read 2.24 V at ss, 1.98 V, -40 C (the sampling switch's turn-off device, drain to
   source), 2.25 V in the calibration booster with empty plates, 2.33 V across the SR latch's
   upper stack device and 2.05 to 2.07 V on the switch drivers' complements. The mends below,
   each at its cause, bring the worst to 2.071 V. What is left are kicks of 10 to 90 mV past a
   rail on rail-to-rail nodes, and the calibration booster's hold-enable device when empty
   plates pull vcm down. The row stays in ``signoff/pending`` with that figure.

Sampling switch turn-off device started with 2.2 V across it
   A standard-Vt turn-off device with its gate at VDD conducts only once the track line is a
   threshold below VDD, and until then it holds the boosted gate less VDD plus that threshold:
   2.23 V at ss, -40 C and a 1.75 V input. It is now low-Vt and 4 um wide, and the boost
   capacitor is 5 x 4.2 um, which leaves 1.94 V there.

Boost node left above VDD at turn-off
   The 1 um charge device could not take the boost node down as fast as the gate fell, so the
   charge and pass devices saw up to 2.19 V. It is now 3 um wide and 0.2 um long. At 0.15 um it
   let the boost node sag 0.18 V over a track at ff and 125 C.

Driver complement kicked past the rails again
   Whichever complement device turns off puts its channel charge on outb: 28 mV past VDD from
   the 0.42/1 um pull-up and 39 mV below VSS from the 2 um pull-down, 67 mV below VSS on the
   unused complements of the DAC drivers. The slow rise now comes from a 140 fF load with a
   0.42/0.25 um pull-up and a 1 um pull-down, at the same rise time, and kicks of 3 to 6 mV
   remain. Halving the true output's pull-up as well cut the pass gate's kick at closing, but
   the share boosters then lost charge at turn-on (0.6 mV of the DAC node between mismatch
   samples at fast_hot, notch 55.6 dB), so it stays at 4 um.

Wide lift device bent the low side's sample at hot
   A 6 um lift device kept the low side's pass gate above VSS at turn-off under a 1.75 V input,
   but it moved that side's sample by 0.6 mV across its inputs at ff and 125 C and raised the
   fast_hot linearity error from 0.23 to 0.30 LSB. It stays at 2 um, and the lift device keeps
   2.065 V drain to source at ss, -40 C with a 1.75 V input.

Booster delayed node kicked past VDD
   The 0.42/2 um pull-up of the share and calibration boosters gave up its channel charge onto a
   20 fF node as the release line rose, 90 mV past VDD (2.07 V on the delay and late inverters).
   The delay now comes from a 0.42/0.5 um pull-up into about 60 fF, with a 1 um pull-down. The
   booster is one cell, used by the share and the calibration switches alike.

Booster pass gate and bottom plate past the rails
   A fast release edge through a 1 um release device, and the rising gate line through the lift
   device, lifted the floating pass gate to 2.01 to 2.03 V. The release line now rises in about
   1 ns, and the release device and the late pull-up are minimum width. The opening pass device
   drew the gate line's charge from the 18 fF bottom plate faster than the follower replaced it,
   which took the plate 0.27 V below VSS when empty plates pulled vcm down (2.25 V across the
   hold-enable device, 0.37 V forward on the charge device). A 200 fF bottom load halves the dip.
   With 400 fF the stack slid too slowly at turn-off and the pass and charge devices saw 2.13 to
   2.15 V. A wider follower (3/1 um) raised the slow_cold linearity error from 0.49 to 0.57 LSB
   and stays 1/1 um.

SR latch stack node floated below ground
   At a flip of the NAND SR latch the upper stack device was off before the lower one, so the
   node between them floated. The falling qb kicked it to -0.34 V, and it stayed there under a
   high q until the next reset: 2.33 V drain to source on the upper device and 0.34 V forward at
   ff, 1.98 V, -40 C. A PMOS from VDD to each stack node, gated like the lower device, now holds
   the node whenever the lower device is off.

StrongARM nodes lifted past VDD at reset and at release
   At reset the low latch node rose in 50 ps and lifted the high one through the cross-coupled
   gates to 2.13 V while only its 1 um reset device held it. At release the reset devices' gate
   overlap and channel charge lifted all four nodes 0.09 to 0.13 V past VDD before the tail drew
   any current. An equaliser now feeds the rising node at reset, the tail takes its gate two
   inverters ahead of the reset devices so that it draws current through them before they let
   go, and about 60 fF slows their gate. The nodes stay within 0.06 V of VDD. The latch output
   buffers' 60 ps edges lifted q and qb 70 mV past VDD, and about 100 fF on each slows them to
   0.7 to 1.2 ns, so DEC follows the strobe by 7.2 ns at ss, -40 C, 1.62 V (5.9 ns before).

Off trim cells forward-biased their switches
   With a full-scale input one preamplifier output settles 1.28 V below VDD after the decision,
   and the floating bottom node of every off trim cell follows it a quarter of the way. Grounded
   through NMOS switches, those nodes rested at 0 V and fell to -0.304 V at ss, -40 C, past the
   0.3 V forward limit. The switches are now PMOS devices to VDD, so an off bottom node rests at
   VDD and falls to about 1.66 V. Over the 20 samples of the trim bench at tt the step went from
   0.315-0.319 to 0.307-0.313 mV and the range from 9.91 to 9.69-9.86 mV. The lightly
   loaded complements of the trim inverters were lifted 0.13 V past VDD by the trim drivers, and
   about 35 fF on each keeps them within the rails.

Overstress record refused past 1.9 us
   After each breakpoint ngspice takes steps near 1e-17 s, and beyond about 1.9 us wrdata's ten
   digits printed equal times, which the reader refuses. The bench writes its records with 15
   digits, and the comparator fixture runs 1.5 us.

The linearity bench lost its sequencer in a clone with capitals in its path
   A fresh clone under a temporary folder with capitals in its name (``/tmp/tmp.6Qx9wKpThd``)
   failed the linearity bench at every corner: ngspice lowers the case of a model's parameter
   strings, so the d_cosim image that the bench's own deck named by its absolute path was not
   found, and the sequencer had no ports. The decks that signoff runs were not touched, because
   signoff copies the image into each run folder under a lower-case name. The bench now writes
   the project root relative to its run folder, which leaves only the project's own lower-case
   names in the path.
