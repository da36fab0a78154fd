// Reset test: no sequencer output may be unknown once EN is low and the clock has run
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       dec = 1'b0;
    logic       trim_load = 1'b1;
    logic [5:0] trim_in = 6'd45;
    logic [3:0] sample_a, sample_b;
    logic       share_a, share_b, cal_a, cal_b, rst, strobe, half, dvalid, ready;
    logic [8:0] dp, dn;
    logic [5:0] trim;
    logic [9:0] dout;

    waksar_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;

    task automatic count_unknown(string when);
        logic [50:0] outputs;
        outputs = {sample_a, sample_b, share_a, share_b, cal_a, cal_b, rst, dp, dn, strobe, trim,
                   half, dout, dvalid, ready};
        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k])) unknown_outputs++;
        $display("%s: outputs %b", when, outputs);
    endtask

    // A random decision stands in for a live comparator
    int seed = 3;

    always @(negedge clk) dec <= $random(seed) & 1;

    // EN high for some cycles, dropped off the clock edge, then the outputs a few cycles later
    task automatic drop_enable(int cycles, real offset, string when);
        en = 1'b1;
        repeat (cycles) @(posedge clk);
        #(offset);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(5.0);
        count_unknown(when);
    endtask

    initial begin
        // From power-up with EN low
        repeat (3) @(posedge clk);
        #(5.0);
        count_unknown("power-up");

        // From the middle of a stored-code start, of a search and of a conversion
        drop_enable(50, 9.0, "checking");
        drop_enable(100, 9.0, "calibrating");
        trim_load = 1'b0;
        drop_enable(200, 21.0, "converting");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
