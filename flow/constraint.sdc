# waksar sequencer timing

current_design waksar_sequencer

set clock_period 31.25
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# The decision settles a few nanoseconds after the strobe and is taken at the falling edge
set_input_delay $io_delay -clock clk [get_ports dec]
set_input_transition 1.0 [get_ports {dec en trim_load trim_in[*]}]

# EN only clears the synchroniser and is taken through two flip-flops. TRIM_LOAD and
# TRIM_IN are held from before EN rises and pass the same two flip-flops.
set_false_path -from [get_ports {en trim_load trim_in[*]}]

set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
