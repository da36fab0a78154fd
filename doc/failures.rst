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
