// Sequencer with one input vector and two output vectors, for d_cosim in ngspice
`timescale 1ns / 1ps

// The outputs are split in two because the Icarus bridge of d_cosim handles at most
// 32 bits in one port.
module waksar_sequencer_cosim (
    input  logic [9:0]  inputs,
    output logic [30:0] controls,
    output logic [19:0] results
);

    logic       clk, en, dec, trim_load;
    logic [5:0] trim_in;
    logic [3:0] sample_a, sample_b;
    logic       share_a, share_b, cal_a, cal_b, rst, strobe, half, dvalid, ready;
    logic [8:0] dp, dn;
    logic [5:0] trim;
    logic [9:0] dout;

    // d_cosim gives the first node of a port its most significant bit, and takes the ports
    // in order, so the nodes follow the sequencer subcircuit from left to right.
    assign {clk, en, dec, trim_load, trim_in} = inputs;

    assign controls = {sample_a[0], sample_a[1], sample_a[2], sample_a[3],
                       sample_b[0], sample_b[1], sample_b[2], sample_b[3],
                       share_a, share_b, cal_a, cal_b, rst, dp, dn};

    assign results = {strobe, trim, half, dout, dvalid, ready};

    waksar_sequencer sequencer (.*);

    // Activity dump for the power estimate, off unless vvp gets +vcd or +vcd+FILE
    // ngspice reads an equals sign in sim_args as a parameter, so the file name follows a plus.
    string vcd_file = "sequencer.vcd";

    initial
        if ($test$plusargs("vcd")) begin
            void'($value$plusargs("vcd+%s", vcd_file));
            $dumpfile(vcd_file);
            $dumpvars(0, sequencer);
        end

endmodule
