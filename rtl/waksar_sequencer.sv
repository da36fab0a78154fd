// The sequencer runs the converter in frames of 32 clock cycles, in which one sampling
// bank converts on the DAC while the other tracks the input in four windows 8 cycles apart.
// A rise of EN starts an offset calibration with bank A at VCM and then on the DAC, and
// bank B parked on VCM until the last vote: a majority-vote search over the six trim bits,
// or with TRIM_LOAD high a 32-vote check of the stored TRIM_IN, which either keeps that
// code or hands over to the search. Conversions follow with READY high, and any state that
// reset cannot lead to sends the sequencer back to idle and a new calibration.

module waksar_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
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

    localparam int SEARCH_START = 2;
    localparam int SETTLE_CYCLES = 2;
    localparam int VOTES = 16;
    localparam int MAJORITY = 9;
    localparam int SHARE_LAST = 22;
    localparam int RESET_FIRST = 24;

    // Calibration schedule in cycles from its start
    // Votes come in steps of 18 cycles from cycle 34 on. A search takes six steps and ends
    // at cycle 142. A stored code is checked in two steps that end at cycle 70, and a
    // rejected code is followed by the search, which then ends at cycle 178. Bank B samples
    // in the frame after the last vote (5, 3 or 6), because every end falls before the DAC
    // reset of its own frame.
    localparam int STEP_CYCLES = SETTLE_CYCLES + VOTES;
    localparam int VOTE_FIRST = 32 + SEARCH_START;
    localparam int CHECK_END = VOTE_FIRST + 2 * STEP_CYCLES;
    localparam int SEARCH_CYCLES = 6 * STEP_CYCLES;
    localparam int SEARCH_END = VOTE_FIRST + SEARCH_CYCLES;
    localparam int CHECKED_SEARCH_END = CHECK_END + SEARCH_CYCLES;
    localparam int SEARCH_FRAME = SEARCH_END / 32 + 1;
    localparam int KEPT_FRAME = CHECK_END / 32 + 1;
    localparam int CHECKED_SEARCH_FRAME = CHECKED_SEARCH_END / 32 + 1;

    localparam logic BANK_A = 1'b0;
    localparam logic BANK_B = 1'b1;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] CALIBRATE = 2'd1;
    localparam logic [1:0] CONVERT = 2'd2;

    // Start synchroniser
    // EN clears every register at once, so the switches go idle without waiting for a
    // clock edge. Its rise is taken through two flip-flops and leaves reset synchronously.
    // TRIM_LOAD and TRIM_IN pass through the same two stages, so the calibration starts
    // with the values that came in beside the rise of EN.
    logic [1:0][7:0] start_sync;
    logic            enabled, load_synced;
    logic [5:0]      trim_synced;

    always_ff @(posedge clk or negedge en)
        if (!en) start_sync <= '0;
        else start_sync <= {start_sync[0], 1'b1, trim_load, trim_in};

    assign {enabled, load_synced, trim_synced} = start_sync[1];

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
    logic       stored, stored_next;
    logic [5:0] stored_trim, stored_trim_next;
    logic       loaded, loaded_next;
    logic [2:0] sample_frame;
    logic [7:0] search_end;
    logic       lost;

    assign count = {frame, cycle};
    assign count_next = {frame_next, cycle_next};

    // Calibration path
    assign sample_frame = !stored ? 3'(SEARCH_FRAME)
                        : loaded ? 3'(KEPT_FRAME) : 3'(CHECKED_SEARCH_FRAME);
    assign search_end = stored ? 8'(CHECKED_SEARCH_END) : 8'(SEARCH_END);

    // States that reset never leads to
    // The search flag is set exactly from the end of a search on, the load flag exactly
    // from the end of a check that kept the code, and a conversion needs one of the two.
    assign lost = (mode != IDLE && mode != CALIBRATE && mode != CONVERT)
               || (loaded && (!stored || searched))
               || (mode == CALIBRATE && (frame > sample_frame
                                         || searched != (!loaded && count >= search_end)
                                         || (loaded && count < 8'(CHECK_END))))
               || (mode == CONVERT && !searched && !loaded);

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
                if (frame == sample_frame) begin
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
                          || (calibrate_next && frame_next == sample_frame);

    for (genvar k = 0; k < 4; k++)
        assign window_next[k] = cycle_next[4:3] == 2'(k) && cycle_next[2:0] != 3'd0;

    // Decision i strobes in cycle 2 + 2i and switches capacitor 8 - i one cycle later
    logic decision_cycle_next;

    assign decision_cycle_next = !cycle_next[0] && cycle_next >= 5'd2 && cycle_next <= 5'd20;

    // Vote steps
    // Step k starts at cycle VOTE_FIRST + 18k with two settling cycles. A check takes steps
    // 0 and 1, and a search the next six, so search step s tests trim bit 5 - s. Where the
    // sequencer stands follows from the calibration count and the two path flags alone, so
    // no step register can disagree with the frame count.
    logic       calibrating, voting_next;
    logic [7:0] step_end, step_votes_next, steps_used;
    logic [5:0] step_last;
    logic       below_end, above_end;

    assign calibrating = mode == CALIBRATE;

    always_comb
        for (int k = 0; k < 8; k++) begin
            step_end[k] = calibrating && count == 8'(VOTE_FIRST + STEP_CYCLES * (k + 1) - 1);
            step_votes_next[k] = count_next >= 8'(VOTE_FIRST + STEP_CYCLES * k + SETTLE_CYCLES)
                              && count_next < 8'(VOTE_FIRST + STEP_CYCLES * (k + 1));
        end

    assign steps_used = !stored ? 8'b0011_1111 : loaded ? 8'b0000_0011 : 8'b1111_1111;
    assign voting_next = calibrate_next && |(step_votes_next & steps_used);

    assign below_end = stored && step_end[0];
    assign above_end = stored && step_end[1];

    always_comb
        for (int s = 0; s < 6; s++)
            step_last[5 - s] = !loaded && (stored ? step_end[s + 2] : step_end[s]);

    // Trim check, trim search and SAR decisions
    logic       strobed, strobed_next;
    logic       decision;
    logic [5:0] trim_next;
    logic [4:0] zeros, zeros_total, zeros_next;
    logic       reads_below;
    logic       check_below, check_below_next;
    logic [5:0] trim_below, trim_above;
    logic       kept;
    logic [8:0] dp_next, dn_next;
    logic [9:0] dout_next;

    assign zeros_total = zeros + 5'(strobed && !decision);
    assign reads_below = zeros_total >= 5'(MAJORITY);

    // The check steps sit one code either side of the stored one, held at the ends of the
    // range. Codes 0 and 63 cannot be bracketed and are always rejected, which also
    // catches a memory that was never written (all ones).
    assign trim_below = stored_trim == 6'd0 ? 6'd0 : stored_trim - 6'd1;
    assign trim_above = stored_trim == 6'd63 ? 6'd63 : stored_trim + 6'd1;
    assign kept = check_below && !reads_below && stored_trim != 6'd0 && stored_trim != 6'd63;

    always_comb begin
        trim_next = trim;
        zeros_next = '0;
        searched_next = searched;
        loaded_next = loaded;
        stored_next = stored;
        stored_trim_next = stored_trim;
        check_below_next = check_below;

        if (idle_next) begin
            trim_next = '0;
            searched_next = 1'b0;
            loaded_next = 1'b0;
        end else if (mode == IDLE) begin
            stored_next = load_synced;
            stored_trim_next = trim_synced;
        end else if (calibrating && count == 8'(VOTE_FIRST - 1)) begin
            trim_next = stored ? trim_below : 6'b100000;
        end else if (below_end) begin
            check_below_next = reads_below;
            trim_next = trim_above;
        end else if (above_end) begin
            loaded_next = kept;
            trim_next = kept ? stored_trim : 6'b100000;
        end else if (|step_last) begin
            // Keep the bit while the comparator still reads below zero
            if (!reads_below) trim_next = trim & ~step_last;
            trim_next = trim_next | (step_last >> 1);
            if (step_last == 6'b000001) searched_next = 1'b1;
        end else if (calibrating) begin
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
            stored <= 1'b0;
            stored_trim <= '0;
            loaded <= 1'b0;
            check_below <= 1'b0;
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
            stored <= stored_next;
            stored_trim <= stored_trim_next;
            loaded <= loaded_next;
            check_below <= check_below_next;
            sample_a <= sampling_a_next ? window_next : 4'b0000;
            sample_b <= sampling_b_next ? window_next : 4'b0000;
            cal_a <= calibrate_next && frame_next == 3'd0;
            cal_b <= calibrate_next && frame_next != sample_frame;
            rst <= idle_next
                || (calibrate_next && (frame_next == 3'd0 || frame_next == sample_frame
                    || (frame_next == sample_frame - 3'd1 && reset_phase_next)))
                || (convert_next && reset_phase_next);
            dp <= dp_next;
            dn <= dn_next;
            strobed <= strobed_next;
            strobe_rise <= strobe_rise ^ strobed_next;
            zeros <= zeros_next;
            trim <= trim_next;
            half <= calibrate_next && !searched_next && !loaded_next;
            dout <= dout_next;
            dvalid <= convert_next && cycle_next == 5'(SHARE_LAST);
            ready <= convert_next && (searched_next || loaded_next);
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
            share_a <= (calibrating && count >= 8'd32 && count <= {sample_frame - 3'd1, 5'(SHARE_LAST)})
                    || (mode == CONVERT && bank == BANK_A && cycle <= 5'(SHARE_LAST));
            share_b <= mode == CONVERT && bank == BANK_B && cycle <= 5'(SHARE_LAST);
            strobe_fall <= strobe_rise;
            if (strobed) decision <= dec;
        end

    assign strobe = strobe_rise ^ strobe_fall;

endmodule
