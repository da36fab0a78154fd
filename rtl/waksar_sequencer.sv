// The sequencer runs the converter in frames of 32 clock cycles. Two sampling banks
// take turns, so each frame converts the bank that sampled in the frame before while
// the other bank tracks the input in four windows 8 cycles apart. A rise of EN starts a
// six-frame offset calibration, in which bank A sits at VCM and then on the DAC for a
// majority-vote search over the six trim bits while bank B stays parked on VCM until the
// last vote, and conversions follow with READY high. Any state that reset cannot lead to
// sends the sequencer back to idle and a new calibration.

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

    localparam int CALIBRATION_FRAMES = 6;
    localparam int SEARCH_START = 2;
    localparam int SETTLE_CYCLES = 2;
    localparam int VOTES = 16;
    localparam int MAJORITY = 9;
    localparam int SHARE_LAST = 22;
    localparam int RESET_FIRST = 24;

    // Calibration schedule in cycles from its start
    // The search ends at cycle 142, in frame 4, so bank B samples in frame 5, whose first
    // window opens at cycle 161.
    localparam int LAST_FRAME = CALIBRATION_FRAMES - 1;
    localparam int STEP_CYCLES = SETTLE_CYCLES + VOTES;
    localparam int SEARCH_FIRST = 32 + SEARCH_START;
    localparam int SEARCH_END = SEARCH_FIRST + 6 * STEP_CYCLES;
    localparam int SHARE_A_LAST = 32 * (LAST_FRAME - 1) + SHARE_LAST;

    localparam logic BANK_A = 1'b0;
    localparam logic BANK_B = 1'b1;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] CALIBRATE = 2'd1;
    localparam logic [1:0] CONVERT = 2'd2;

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
    // The mode keeps its binary code through synthesis. A recoded state machine would
    // drop the unused code, and with it the way back to idle.
    (* fsm_encoding = "none" *) logic [1:0] mode;
    logic [1:0] mode_next;
    logic [4:0] cycle, cycle_next;
    logic [2:0] frame, frame_next;
    logic [7:0] count, count_next;
    logic       bank, bank_next;
    logic       searched, searched_next;
    logic       lost;

    assign count = {frame, cycle};
    assign count_next = {frame_next, cycle_next};

    // States that reset never leads to
    // The search flag is set exactly from cycle SEARCH_END of calibration on.
    assign lost = (mode != IDLE && mode != CALIBRATE && mode != CONVERT)
               || (mode == CALIBRATE && (frame > 3'(LAST_FRAME)
                                         || searched != (count >= 8'(SEARCH_END))))
               || (mode == CONVERT && !searched);

    always_comb begin
        mode_next = mode;
        cycle_next = cycle + 5'd1;
        frame_next = frame;
        bank_next = bank;

        if (lost) begin
            mode_next = IDLE;
        end else if (mode == IDLE) begin
            mode_next = CALIBRATE;
            cycle_next = '0;
            frame_next = '0;
        end else if (cycle == 5'd31) begin
            bank_next = ~bank;
            if (mode == CALIBRATE) begin
                if (frame == 3'(LAST_FRAME)) begin
                    mode_next = CONVERT;
                    bank_next = BANK_B;
                end else begin
                    frame_next = frame + 3'd1;
                end
            end
        end
    end

    // Bank roles in the coming cycle
    logic       idle_next, calibrate_next, convert_next, reset_phase_next;
    logic       sampling_a_next, sampling_b_next;
    logic [3:0] window_next;

    assign idle_next = mode_next == IDLE;
    assign calibrate_next = mode_next == CALIBRATE;
    assign convert_next = mode_next == CONVERT;
    assign reset_phase_next = cycle_next >= 5'(RESET_FIRST);
    assign sampling_a_next = convert_next && bank_next == BANK_B;
    assign sampling_b_next = (convert_next && bank_next == BANK_A)
                          || (calibrate_next && frame_next == 3'(LAST_FRAME));

    for (genvar k = 0; k < 4; k++)
        assign window_next[k] = cycle_next[4:3] == 2'(k) && cycle_next[2:0] != 3'd0;

    // Decision i strobes in cycle 2 + 2i and switches capacitor 8 - i one cycle later
    logic decision_cycle_next;

    assign decision_cycle_next = !cycle_next[0] && cycle_next >= 5'd2 && cycle_next <= 5'd20;

    // Search position
    // Step s tests trim bit 5 - s. Where it stands follows from the calibration count alone,
    // so no search register can disagree with the frame count.
    logic       searching, voting_next;
    logic [5:0] step_last;

    assign searching = mode == CALIBRATE && count >= 8'(SEARCH_FIRST) && count < 8'(SEARCH_END);

    always_comb begin
        step_last = '0;
        voting_next = 1'b0;
        for (int s = 0; s < 6; s++) begin
            step_last[5 - s] = searching && count == 8'(SEARCH_FIRST + STEP_CYCLES * (s + 1) - 1);
            if (count_next >= 8'(SEARCH_FIRST + STEP_CYCLES * s + SETTLE_CYCLES)
                && count_next < 8'(SEARCH_FIRST + STEP_CYCLES * (s + 1)))
                voting_next = calibrate_next;
        end
    end

    // Trim search and SAR decisions
    logic       strobed, strobed_next;
    logic       decision;
    logic [5:0] trim_next;
    logic [4:0] zeros, zeros_total, zeros_next;
    logic [8:0] dp_next, dn_next;
    logic [9:0] dout_next;

    assign zeros_total = zeros + 5'(strobed && !decision);

    always_comb begin
        trim_next = trim;
        zeros_next = '0;
        searched_next = searched;

        if (idle_next) begin
            trim_next = '0;
            searched_next = 1'b0;
        end else if (mode == CALIBRATE && count == 8'(SEARCH_FIRST - 1)) begin
            trim_next = 6'b100000;
        end else if (|step_last) begin
            // Keep the bit while the comparator still reads below zero
            if (zeros_total < 5'(MAJORITY)) trim_next = trim & ~step_last;
            trim_next = trim_next | (step_last >> 1);
            if (step_last == 6'b000001) searched_next = 1'b1;
        end else if (searching) begin
            zeros_next = zeros_total;
        end

        strobed_next = voting_next || (convert_next && decision_cycle_next);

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

        dout_next = idle_next ? 10'd0 : dout;
        if (convert_next && cycle_next == 5'(SHARE_LAST)) dout_next = {dp, decision};
    end

    // Rising-edge registers
    logic strobe_rise, strobe_fall;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) begin
            mode <= IDLE;
            cycle <= '0;
            frame <= '0;
            bank <= BANK_A;
            searched <= 1'b0;
            sample_a <= '0;
            sample_b <= '0;
            cal_a <= 1'b0;
            cal_b <= 1'b0;
            rst <= 1'b1;
            dp <= '0;
            dn <= '0;
            strobed <= 1'b0;
            strobe_rise <= 1'b0;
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
            searched <= searched_next;
            sample_a <= sampling_a_next ? window_next : 4'b0000;
            sample_b <= sampling_b_next ? window_next : 4'b0000;
            cal_a <= calibrate_next && frame_next == 3'd0;
            cal_b <= calibrate_next && frame_next != 3'(LAST_FRAME);
            rst <= idle_next
                || (calibrate_next && (frame_next == 3'd0 || frame_next == 3'(LAST_FRAME)
                    || (frame_next == 3'(LAST_FRAME - 1) && reset_phase_next)))
                || (convert_next && reset_phase_next);
            dp <= dp_next;
            dn <= dn_next;
            strobed <= strobed_next;
            strobe_rise <= strobe_rise ^ strobed_next;
            zeros <= zeros_next;
            trim <= trim_next;
            half <= calibrate_next && !searched_next;
            dout <= dout_next;
            dvalid <= convert_next && cycle_next == 5'(SHARE_LAST);
            ready <= convert_next && searched_next;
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
            share_a <= (mode == CALIBRATE && count >= 8'd32 && count <= 8'(SHARE_A_LAST))
                    || (mode == CONVERT && bank == BANK_A && cycle <= 5'(SHARE_LAST));
            share_b <= mode == CONVERT && bank == BANK_B && cycle <= 5'(SHARE_LAST);
            strobe_fall <= strobe_rise;
            if (strobed) decision <= dec;
        end

    assign strobe = strobe_rise ^ strobe_fall;

endmodule
