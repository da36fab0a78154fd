// The sequencer runs the converter in frames of 32 clock cycles. Two sampling banks
// take turns, so each frame converts the bank that sampled in the frame before while
// the other bank tracks the input in four windows 8 cycles apart. A rise of EN starts
// the offset calibration (bank A held at VCM, shared onto the DAC, then a majority-vote
// search over the six trim bits) and conversions follow, with READY high.

module waksar_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    output logic [3:0] sample_a,
    output logic [3:0] sample_b,
    output logic       share_a,
    output logic       share_b,
    output logic       cal_a,
    output logic       cal_b,
    output logic       rst,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic       strobe,
    output logic [5:0] trim,
    output logic       half,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       ready
);

    localparam int CALIBRATION_FRAMES = 5;
    localparam int SEARCH_START = 2;
    localparam int SETTLE_CYCLES = 2;
    localparam int VOTES = 16;
    localparam int MAJORITY = 9;
    localparam int SHARE_LAST = 22;
    localparam int RESET_FIRST = 24;

    localparam logic BANK_A = 1'b0;
    localparam logic BANK_B = 1'b1;

    typedef enum logic [1:0] {
        IDLE,
        CALIBRATE,
        CONVERT
    } mode_t;

    // EN synchroniser
    // EN clears every register at once, so the switches go idle without waiting for a
    // clock edge. Its rise is taken through two flip-flops and leaves reset synchronously.
    logic [1:0] enable_sync;
    logic       enabled;

    always_ff @(posedge clk or negedge en)
        if (!en) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], 1'b1};

    assign enabled = enable_sync[1];

    // Frame state
    mode_t      mode, mode_next;
    logic [4:0] cycle, cycle_next;
    logic [2:0] frame, frame_next;
    logic       bank, bank_next;

    always_comb begin
        mode_next = mode;
        cycle_next = cycle + 5'd1;
        frame_next = frame;
        bank_next = bank;

        if (mode == IDLE) begin
            mode_next = CALIBRATE;
            cycle_next = '0;
            frame_next = '0;
        end else if (cycle == 5'd31) begin
            bank_next = ~bank;
            if (mode == CALIBRATE) begin
                if (frame == 3'(CALIBRATION_FRAMES - 1)) begin
                    mode_next = CONVERT;
                    bank_next = BANK_B;
                end else begin
                    frame_next = frame + 3'd1;
                end
            end
        end
    end

    // Bank roles in the coming cycle
    logic       calibrate_next, convert_next, reset_phase_next;
    logic       sampling_a_next, sampling_b_next;
    logic [3:0] window_next;

    assign calibrate_next = mode_next == CALIBRATE;
    assign convert_next = mode_next == CONVERT;
    assign reset_phase_next = cycle_next >= 5'(RESET_FIRST);
    assign sampling_a_next = convert_next && bank_next == BANK_B;
    assign sampling_b_next = (convert_next && bank_next == BANK_A)
                          || (calibrate_next && frame_next == 3'(CALIBRATION_FRAMES - 1));

    for (genvar k = 0; k < 4; k++)
        assign window_next[k] = cycle_next[4:3] == 2'(k) && cycle_next[2:0] != 3'd0;

    // Decision i strobes in cycle 2 + 2i and switches capacitor 8 - i one cycle later
    logic decision_cycle_next;

    assign decision_cycle_next = !cycle_next[0] && cycle_next >= 5'd2 && cycle_next <= 5'd20;

    // Trim search and SAR decisions
    logic       strobed, strobed_next;
    logic       decision;
    logic [5:0] trim_next, test_bit, test_bit_next;
    logic [4:0] step_cycle, step_cycle_next;
    logic [4:0] zeros, zeros_total, zeros_next;
    logic       half_next;
    logic [8:0] dp_next, dn_next;
    logic [9:0] dout_next;

    assign zeros_total = zeros + 5'(strobed && !decision);

    always_comb begin
        trim_next = trim;
        test_bit_next = test_bit;
        step_cycle_next = '0;
        zeros_next = '0;
        half_next = half;

        if (mode == IDLE) half_next = 1'b1;

        if (mode == CALIBRATE && frame == 3'd1 && cycle == 5'(SEARCH_START - 1)) begin
            test_bit_next = 6'b100000;
            trim_next = 6'b100000;
        end else if (|test_bit && step_cycle == 5'(SETTLE_CYCLES + VOTES - 1)) begin
            // Keep the bit while the comparator still reads below zero
            if (zeros_total < 5'(MAJORITY)) trim_next = trim & ~test_bit;
            trim_next = trim_next | (test_bit >> 1);
            test_bit_next = test_bit >> 1;
            if (test_bit == 6'b000001) half_next = 1'b0;
        end else if (|test_bit) begin
            step_cycle_next = step_cycle + 5'd1;
            zeros_next = zeros_total;
        end

        strobed_next = (|test_bit_next && step_cycle_next >= 5'(SETTLE_CYCLES))
                    || (convert_next && decision_cycle_next);

        dp_next = dp;
        dn_next = dn;
        if (!convert_next || reset_phase_next) begin
            dp_next = '0;
            dn_next = '0;
        end else if (mode == CONVERT) begin
            for (int k = 0; k < 9; k++)
                if (strobed && cycle == 5'(18 - 2 * k)) begin
                    dp_next[k] = decision;
                    dn_next[k] = !decision;
                end
        end

        dout_next = dout;
        if (mode == CONVERT && cycle_next == 5'(SHARE_LAST)) dout_next = {dp, decision};
    end

    // Rising-edge registers
    logic strobe_rise, strobe_fall;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) begin
            mode <= IDLE;
            cycle <= '0;
            frame <= '0;
            bank <= BANK_A;
            sample_a <= '0;
            sample_b <= '0;
            cal_a <= 1'b0;
            rst <= 1'b1;
            dp <= '0;
            dn <= '0;
            strobed <= 1'b0;
            strobe_rise <= 1'b0;
            test_bit <= '0;
            step_cycle <= '0;
            zeros <= '0;
            trim <= '0;
            half <= 1'b0;
            dout <= '0;
            dvalid <= 1'b0;
            ready <= 1'b0;
        end else begin
            mode <= mode_next;
            cycle <= cycle_next;
            frame <= frame_next;
            bank <= bank_next;
            sample_a <= sampling_a_next ? window_next : 4'b0000;
            sample_b <= sampling_b_next ? window_next : 4'b0000;
            cal_a <= calibrate_next && frame_next == 3'd0;
            rst <= (calibrate_next && (frame_next == 3'd0
                    || (frame_next == 3'(CALIBRATION_FRAMES - 1) && reset_phase_next)))
                || (convert_next && reset_phase_next);
            dp <= dp_next;
            dn <= dn_next;
            strobed <= strobed_next;
            strobe_rise <= strobe_rise ^ strobed_next;
            test_bit <= test_bit_next;
            step_cycle <= step_cycle_next;
            zeros <= zeros_next;
            trim <= trim_next;
            half <= half_next;
            dout <= dout_next;
            dvalid <= mode == CONVERT && cycle_next == 5'(SHARE_LAST);
            ready <= convert_next;
        end

    // Falling-edge registers
    // The share switches close half a cycle after the other bank's last sampling switch
    // opens, so the two banks never touch. The decision is taken at the falling edge that
    // ends the strobe, and the strobe ends there too: it is the XOR of a rising-edge
    // toggle and its falling-edge copy, so each of its edges follows one clock edge
    // through a single flip-flop and it never glitches.
    always_ff @(negedge clk or negedge enabled)
        if (!enabled) begin
            share_a <= 1'b0;
            share_b <= 1'b0;
            strobe_fall <= 1'b0;
            decision <= 1'b0;
        end else begin
            share_a <= (mode == CALIBRATE && frame != 3'd0
                        && !(frame == 3'(CALIBRATION_FRAMES - 1) && cycle > 5'(SHARE_LAST)))
                    || (mode == CONVERT && bank == BANK_A && cycle <= 5'(SHARE_LAST));
            share_b <= mode == CONVERT && bank == BANK_B && cycle <= 5'(SHARE_LAST);
            strobe_fall <= strobe_rise;
            if (strobed) decision <= dec;
        end

    assign strobe = strobe_rise ^ strobe_fall;

    // Bank B is never parked on VCM, because calibration uses bank A alone
    assign cal_b = 1'b0;

endmodule
