// Self-checking testbench of the waksar sequencer
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 31.25;
    localparam real CHECK_DELAY = 7.8;
    localparam real VREF = 1.2;
    localparam real LSB_MV = VREF / 1024.0 * 1000.0;
    localparam real TRIM_STEP_MV = 0.3;
    localparam int VOTE_FIRST = 34;
    localparam int STEP_CYCLES = 18;
    localparam int VOTES = 16;
    localparam int MAJORITY = 9;
    localparam int CHECK_END = VOTE_FIRST + 2 * STEP_CYCLES;
    localparam int SEARCH_CYCLES = 6 * STEP_CYCLES;
    localparam int CALIBRATION_CYCLES = 192;
    localparam real READY_LIMIT_US = 10.0;
    localparam real KEPT_READY_US = 4.2;
    localparam real FULL_SCALE_V = VREF;
    localparam real IDLE_LEAK = 0.01;
    localparam int REPORT_LIMIT = 40;

    // Device under test
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       dec;
    logic       trim_load = 1'b0;
    logic [5:0] trim_in = '0;
    logic [3:0] sample_a, sample_b;
    logic       share_a, share_b, cal_a, cal_b, rst, strobe, half, dvalid, ready;
    logic [8:0] dp, dn;
    logic [5:0] trim;
    logic [9:0] dout;

    waksar_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endfunction

    // Calibration paths
    // The path follows from the stored code and the comparator's check votes. Bank B
    // samples in the frame after the last vote, and conversions follow.
    typedef enum {SEARCH, KEPT, CHECKED_SEARCH} path_t;

    bit         case_load = 1'b0;
    logic [5:0] case_code = '0;

    function automatic int sample_frame(path_t path);
        return path == SEARCH ? 5 : path == KEPT ? 3 : 6;
    endfunction

    function automatic int calibration_cycles(path_t path);
        return 32 * (sample_frame(path) + 1);
    endfunction

    function automatic int search_first(path_t path);
        return path == SEARCH ? VOTE_FIRST : CHECK_END;
    endfunction

    function automatic int calibration_votes(path_t path);
        return (path == SEARCH ? 0 : 2 * VOTES) + (path == KEPT ? 0 : 6 * VOTES);
    endfunction

    function automatic logic [5:0] code_below(logic [5:0] code);
        return code == 6'd0 ? code : code - 6'd1;
    endfunction

    function automatic logic [5:0] code_above(logic [5:0] code);
        return code == 6'd63 ? code : code + 6'd1;
    endfunction

    // Stored-code inputs, and the copy that the expected sequence uses from the next start on
    task automatic drive_trim(bit load, logic [5:0] code);
        trim_load = load;
        trim_in = code;
        case_load = load;
        case_code = code;
    endtask

    // Input: a DC level for each frame plus an optional 1 MHz tone that the boxcar cancels
    localparam int MAX_FRAMES = 64;
    localparam int MAX_CYCLES = 32 * MAX_FRAMES;

    real dc_level_v [0:MAX_FRAMES - 1];
    real tone_v = 0.0;
    real tone_phase = 0.0;

    function automatic real input_v(int frame);
        real dc = frame >= 0 && frame < MAX_FRAMES ? dc_level_v[frame] : 0.0;
        return dc + tone_v * $sin(2.0 * 3.14159265358979 * 1.0e-3 * $realtime + tone_phase);
    endfunction

    // Frame position since the calibration started
    // The first calibration frame starts on the third rising edge after EN, behind the
    // two-stage synchroniser.
    int edges_since_enable = 0;
    int cycle_index = -1000;

    always @(posedge en) edges_since_enable = 0;
    always @(negedge en) cycle_index = -1000;

    always @(posedge clk) begin
        if (en) edges_since_enable++;
        cycle_index = en ? edges_since_enable - 3 : -1000;
    end

    // Front end: bank capacitors hold the input at the opening of each sampling switch
    // A window closes on the edge that starts the cycle after it, which for the last
    // capacitor is already in the next frame, so the level is taken one cycle back.
    real bank_v [2][4];

    for (genvar k = 0; k < 4; k++) begin : sampling
        always @(negedge sample_a[k]) bank_v[0][k] = input_v((cycle_index - 1) / 32);
        always @(negedge sample_b[k]) bank_v[1][k] = input_v((cycle_index - 1) / 32);
    end

    always @(posedge clk) begin
        if (cal_a) for (int k = 0; k < 4; k++) bank_v[0][k] = 0.0;
        if (cal_b) for (int k = 0; k < 4; k++) bank_v[1][k] = 0.0;
    end

    function automatic real bank_mean_v(int bank);
        return (bank_v[bank][0] + bank_v[bank][1] + bank_v[bank][2] + bank_v[bank][3]) / 4.0;
    endfunction

    // DAC node difference (P - N) in mV, with a sharing gain of one half
    function automatic real node_mv();
        real shared = 0.0;
        int weight = 0;
        if (share_a) shared = bank_mean_v(0) / 2.0;
        if (share_b) shared = bank_mean_v(1) / 2.0;
        for (int k = 0; k < 9; k++) weight += (int'(dp[k]) - int'(dn[k])) * (1 << k);
        return shared * 1000.0 - weight * LSB_MV;
    endfunction

    // Comparator model with offset, trim, half step and seeded noise
    real offset_mv = 0.0;
    real noise_mv = 0.0;
    int  noise_seed = 20240611;
    int  forced_step = -1;
    int  forced_zeros = 0;
    int  calibration_strobes = 0;
    int  conversion_strobes = 0;

    initial dec = 1'b0;

    always @(posedge strobe) begin
        real total;
        logic decision;
        int position;

        total = node_mv() + offset_mv + TRIM_STEP_MV * (trim - 31.5);
        if (half) total -= TRIM_STEP_MV / 2.0;

        // The bank off the DAC leaks onto the node through its off share switches. We add
        // it during the search alone, where a bank left off VCM moves the trim.
        if (half) total += IDLE_LEAK * bank_mean_v(share_a ? 1 : 0) * 1000.0;
        if (noise_mv > 0.0) total += $dist_normal(noise_seed, 0, int'(noise_mv * 1000.0)) / 1000.0;
        decision = total > 0.0;

        // Spread exactly forced_zeros zero decisions over the 16 votes of one step
        position = calibration_strobes % VOTES;
        if (half && calibration_strobes / VOTES == forced_step)
            decision = ((position + 1) * forced_zeros / VOTES) == (position * forced_zeros / VOTES);

        if (half) calibration_strobes++;
        else conversion_strobes++;
        #2 dec = decision;
    end

    // Decisions seen by the expected sequence, one per strobe cycle
    logic decision_at [0:MAX_CYCLES - 1];

    // Expected sequence
    function automatic int zeros_in_step(int first);
        int zeros = 0;
        for (int a = first; a < first + VOTES; a++)
            if (decision_at[a] === 1'b0) zeros++;
        return zeros;
    endfunction

    // Path from the check votes, known from cycle CHECK_END on
    function automatic path_t path_from_votes();
        if (!case_load) return SEARCH;
        if (case_code == 6'd0 || case_code == 6'd63) return CHECKED_SEARCH;
        if (zeros_in_step(VOTE_FIRST + 2) >= MAJORITY && zeros_in_step(VOTE_FIRST + STEP_CYCLES + 2) < MAJORITY)
            return KEPT;
        return CHECKED_SEARCH;
    endfunction

    function automatic logic [5:0] expected_trim(int a);
        logic [5:0] code = '0;
        int start, first;
        if (a < VOTE_FIRST) return code;
        if (case_load) begin
            if (a < VOTE_FIRST + STEP_CYCLES) return code_below(case_code);
            if (a < CHECK_END) return code_above(case_code);
            if (path_from_votes() == KEPT) return case_code;
        end
        first = search_first(case_load ? CHECKED_SEARCH : SEARCH);
        for (int s = 0; s < 6; s++) begin
            start = first + STEP_CYCLES * s;
            if (a < start) return code;
            code[5 - s] = 1'b1;
            if (a < start + STEP_CYCLES) return code;
            if (zeros_in_step(start + 2) < MAJORITY) code[5 - s] = 1'b0;
        end
        return code;
    endfunction

    function automatic logic [9:0] expected_code(int frame_start);
        logic [9:0] code;
        for (int i = 0; i < 10; i++) code[9 - i] = decision_at[frame_start + 2 + 2 * i];
        return code;
    endfunction

    typedef struct packed {
        logic [3:0] sample_a, sample_b;
        logic       share_a, share_b, cal_a, cal_b, rst;
        logic [8:0] dp, dn;
        logic       strobe;
        logic [5:0] trim;
        logic       half;
        logic [9:0] dout;
        logic       dvalid, ready;
    } outputs_t;

    function automatic outputs_t expected(int a, int phase);
        outputs_t e = '0;
        int frame = a / 32;
        int c = a % 32;
        path_t path;
        int first_sample, start, frame_start, steps;
        logic converting_b, sharing;
        logic [3:0] window;
        logic [8:0] dp_e = '0;
        logic [8:0] dn_e = '0;

        e.rst = 1'b1;
        if (!en || a < 0) return e;

        // Every path looks alike up to the end of the check
        path = a < CHECK_END ? (case_load ? CHECKED_SEARCH : SEARCH) : path_from_votes();
        first_sample = sample_frame(path);

        for (int k = 0; k < 4; k++) window[k] = c >= 8 * k + 1 && c <= 8 * k + 7;

        if (a < calibration_cycles(path)) begin
            e.cal_a = frame == 0;
            e.cal_b = frame < first_sample;
            e.rst = frame == 0 || frame == first_sample || (frame == first_sample - 1 && c >= 24);
            e.share_a = a > 32 || (a == 32 && phase == 1);
            if (frame == first_sample || (frame == first_sample - 1 && (c > 23 || (c == 23 && phase == 1))))
                e.share_a = 1'b0;
            if (frame == first_sample) e.sample_b = window;
            e.half = a < (path == KEPT ? CHECK_END : search_first(path) + SEARCH_CYCLES);
            e.trim = expected_trim(a);
            steps = path == SEARCH ? 6 : path == KEPT ? 2 : 8;
            for (int s = 0; s < steps; s++) begin
                start = VOTE_FIRST + STEP_CYCLES * s;
                if (a >= start + 2 && a < start + STEP_CYCLES && phase == 0) e.strobe = 1'b1;
            end
        end else begin
            frame_start = a - c;
            converting_b = ((frame - first_sample - 1) % 2) == 0;
            sharing = (c == 0 && phase == 1) || (c >= 1 && c <= 22) || (c == 23 && phase == 0);
            e.ready = 1'b1;
            e.trim = expected_trim(a);
            e.rst = c >= 24;
            e.share_a = !converting_b && sharing;
            e.share_b = converting_b && sharing;
            if (converting_b) e.sample_a = window;
            else e.sample_b = window;
            e.strobe = phase == 0 && c >= 2 && c <= 20 && c % 2 == 0;
            for (int i = 0; i < 9; i++)
                if (c >= 3 + 2 * i && c < 24) begin
                    dp_e[8 - i] = decision_at[frame_start + 2 + 2 * i];
                    dn_e[8 - i] = !decision_at[frame_start + 2 + 2 * i];
                end
            e.dp = dp_e;
            e.dn = dn_e;
            e.dvalid = c == 22;
            if (c >= 22) e.dout = expected_code(frame_start);
            else if (frame > first_sample + 1) e.dout = expected_code(frame_start - 32);
        end
        return e;
    endfunction

    function automatic outputs_t actual();
        return {sample_a, sample_b, share_a, share_b, cal_a, cal_b, rst, dp, dn, strobe,
                trim, half, dout, dvalid, ready};
    endfunction

    // The share switches follow a forced state at the next falling edge, so the rising-edge
    // check right after one takes them as they are.
    bit share_lag = 1'b0;

    task automatic compare(int a, int phase);
        outputs_t e = expected(a, phase);
        outputs_t got = actual();
        if (phase == 0 && share_lag) begin
            e.share_a = got.share_a;
            e.share_b = got.share_b;
            share_lag = 1'b0;
        end

        // A bank on VCM is never on the input or the DAC, and the search runs with bank B parked
        if (cal_a && (|sample_a || share_a)) fail($sformatf("cycle %0d: bank A on VCM and switched elsewhere", a));
        if (cal_b && (|sample_b || share_b)) fail($sformatf("cycle %0d: bank B on VCM and switched elsewhere", a));
        if (strobe && half && (!cal_b || |sample_b)) fail($sformatf("cycle %0d: search vote with bank B not parked", a));

        if (got !== e)
            fail($sformatf("cycle %0d phase %0d: outputs %h, expected %h (sample %b %b share %b%b cal %b%b rst %b dp %b dn %b strobe %b trim %b half %b dout %0d dvalid %b ready %b)",
                           a, phase, got, e, e.sample_a, e.sample_b, e.share_a, e.share_b,
                           e.cal_a, e.cal_b, e.rst, e.dp, e.dn, e.strobe, e.trim, e.half,
                           e.dout, e.dvalid, e.ready));
    endtask

    bit checking = 1'b0;

    always @(posedge clk) begin
        int a;
        #(CHECK_DELAY);
        a = cycle_index;
        if (strobe && a >= 0 && a < MAX_CYCLES) decision_at[a] = dec;
        if (checking) compare(a, 0);
    end

    always @(negedge clk) begin
        #(CHECK_DELAY);
        if (checking) compare(cycle_index, 1);
    end

    // Sampling windows: 7 cycles wide and 250 ns apart
    realtime sample_rise [2][4];
    realtime sample_fall [2][4];

    for (genvar k = 0; k < 4; k++) begin : windows
        always @(posedge sample_a[k]) sample_rise[0][k] = $realtime;
        always @(posedge sample_b[k]) sample_rise[1][k] = $realtime;
        always @(negedge sample_a[k]) check_window(0, k);
        always @(negedge sample_b[k]) check_window(1, k);
    end

    function automatic void check_window(int bank, int k);
        sample_fall[bank][k] = $realtime;
        if (!en) return;
        if (sample_fall[bank][k] - sample_rise[bank][k] != 7 * PERIOD)
            fail($sformatf("bank %0d capacitor %0d tracked for %0.3f ns", bank, k,
                           sample_fall[bank][k] - sample_rise[bank][k]));
        if (k > 0 && sample_fall[bank][k] - sample_fall[bank][k - 1] != 8 * PERIOD)
            fail($sformatf("bank %0d capacitor %0d opened %0.3f ns after capacitor %0d", bank, k,
                           sample_fall[bank][k] - sample_fall[bank][k - 1], k - 1));
    endfunction

    // Valid codes come only from banks that sampled after EN rose onto a reset DAC
    bit [3:0] sampled_since_enable [2];
    bit       fresh [2];
    bit       shared_on_reset [2];
    int       reset_cycles = 0;
    int       valid_codes = 0;
    logic [9:0] valid_code [0:MAX_FRAMES - 1];

    // What a new calibration forgets, after EN falls or after a forced state
    int ready_rise_index = -1;
    realtime start_time = 0.0;
    realtime ready_time = 0.0;

    task automatic forget_history();
        sampled_since_enable[0] = '0;
        sampled_since_enable[1] = '0;
        fresh[0] = 1'b0;
        fresh[1] = 1'b0;
        valid_codes = 0;
        calibration_strobes = 0;
        conversion_strobes = 0;
        ready_rise_index = -1;
        for (int a = 0; a < MAX_CYCLES; a++) decision_at[a] = 1'bx;
        for (int n = 0; n < MAX_FRAMES; n++) valid_code[n] = 'x;
    endtask

    always @(negedge en) forget_history();
    always @(posedge en) start_time = $realtime;

    // READY only after the votes of its path, and bank B samples only after the last vote
    always @(posedge ready) begin
        ready_rise_index = cycle_index;
        ready_time = $realtime - start_time;
        if (calibration_strobes != calibration_votes(path_from_votes()))
            fail($sformatf("READY rose after %0d of %0d calibration votes", calibration_strobes,
                           calibration_votes(path_from_votes())));
    end

    for (genvar k = 0; k < 4; k++) begin : parking
        always @(posedge sample_b[k])
            if (en && !ready && calibration_strobes != calibration_votes(path_from_votes()))
                fail($sformatf("bank B capacitor %0d sampled after %0d of %0d calibration votes", k,
                               calibration_strobes, calibration_votes(path_from_votes())));
    end

    // Stored-code inputs changed once, after the calibration has taken them
    int         change_cycle = -1;
    bit         change_load;
    logic [5:0] change_code;

    always @(posedge clk)
        if (change_cycle >= 0 && cycle_index == change_cycle) begin
            #(3.0);
            trim_load = change_load;
            trim_in = change_code;
            change_cycle = -1;
        end

    for (genvar k = 0; k < 4; k++) begin : freshness
        always @(negedge sample_a[k]) mark_sampled(0, k);
        always @(negedge sample_b[k]) mark_sampled(1, k);
    end

    function automatic void mark_sampled(int bank, int k);
        if (!en) return;
        sampled_since_enable[bank][k] = 1'b1;
        if (k == 3) begin
            fresh[bank] = &sampled_since_enable[bank];
            sampled_since_enable[bank] = '0;
        end
    endfunction

    always @(posedge clk) reset_cycles = rst ? reset_cycles + 1 : 0;
    always @(posedge share_a) shared_on_reset[0] = reset_cycles >= 8;
    always @(posedge share_b) shared_on_reset[1] = reset_cycles >= 8;

    always @(posedge clk) begin
        #(CHECK_DELAY);
        if (dvalid === 1'b1) begin
            int bank;
            bank = share_b ? 1 : 0;
            if (!ready) fail("DVALID before READY");
            if (share_a == share_b) fail("DVALID with no single bank on the DAC");
            if (valid_codes == 0 && bank != 1) fail("first valid code not from bank B");
            if (!fresh[bank]) fail($sformatf("valid code from bank %0d, which did not sample since EN rose", bank));
            if (!shared_on_reset[bank]) fail($sformatf("valid code from bank %0d, shared onto a DAC that was not reset", bank));
            fresh[bank] = 1'b0;
            valid_code[valid_codes] = dout;
            valid_codes++;
        end
    end

    // One case: calibrate, convert a few frames, check the trim and the codes
    int level_seed = 7;

    function automatic int random_below(int limit);
        int value = $random(level_seed);
        return (value < 0 ? -value : value) % limit;
    endfunction

    function automatic int analytic_trim(real offset);
        int code = $floor(32.0 - offset / TRIM_STEP_MV);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    function automatic int ideal_code(real input_v_level, real offset);
        real node_lsb = (input_v_level / 2.0 * 1000.0 + offset) / LSB_MV;
        int code = $floor(node_lsb) + 512;
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // Levels: search_level through the calibration, then random levels or full scale. The
    // case states the path it expects, which sets the frame in which bank B first samples.
    path_t case_path = SEARCH;

    task automatic prepare_case(real offset, real noise, int frames, real tone, real search_level,
                                bit full_scale, int step_forced, int zeros_forced, path_t path);
        int first_sample = sample_frame(path);
        case_path = path;
        offset_mv = offset;
        noise_mv = noise;
        forced_step = step_forced;
        forced_zeros = zeros_forced;
        tone_v = tone;
        tone_phase = random_below(360) * 3.14159265358979 / 180.0;
        for (int f = 0; f < MAX_FRAMES; f++) dc_level_v[f] = f < first_sample ? search_level : 0.0;
        for (int f = first_sample; f < first_sample + 2 + frames; f++)
            dc_level_v[f] = full_scale ? FULL_SCALE_V
                          : 2.0 * LSB_MV / 1000.0 * (random_below(1000) + 12 - 512 + 0.5);
    endtask

    // Trim, READY and codes once the last frame of the case has converted
    task automatic check_case(string name, real offset, real noise, int frames, int step_forced);
        int expected_trim_code, ideal, error;
        int errors_before = failures;
        int calibration_end = calibration_cycles(case_path);
        path_t path;
        real residual;

        wait (cycle_index == calibration_end + 32 * (frames - 1) + 24);

        // Path and search against the comparator that the testbench drove
        path = path_from_votes();
        if (path != case_path)
            fail($sformatf("%s: path %s, expected %s", name, path.name(), case_path.name()));
        expected_trim_code = expected_trim(calibration_end);
        if (trim !== 6'(expected_trim_code))
            fail($sformatf("%s: trim %0d, expected %0d from the decisions", name, trim, expected_trim_code));
        residual = offset + TRIM_STEP_MV * (trim - 31.5);
        if (noise == 0.0 && step_forced < 0 && path != KEPT) begin
            if (trim !== 6'(analytic_trim(offset)))
                fail($sformatf("%s: trim %0d, expected %0d for %0.3f mV", name, trim,
                               analytic_trim(offset), offset));
            if (trim > 0 && trim < 63 && (residual > TRIM_STEP_MV / 2 + 1e-9 || residual < -TRIM_STEP_MV / 2))
                fail($sformatf("%s: residual offset %0.3f mV", name, residual));
        end

        // A kept code is used as it is, and brackets the null with the half step on
        if (path == KEPT) begin
            if (trim !== case_code)
                fail($sformatf("%s: trim %0d, stored code %0d", name, trim, case_code));
            if (noise == 0.0 && step_forced < 0
                && (residual > 1.5 * TRIM_STEP_MV + 1e-9 || residual < -TRIM_STEP_MV / 2 - 1e-9))
                fail($sformatf("%s: residual offset %0.3f mV with the stored code", name, residual));
        end

        if (calibration_strobes != calibration_votes(path))
            fail($sformatf("%s: %0d calibration strobes", name, calibration_strobes));
        if (conversion_strobes != 10 * frames)
            fail($sformatf("%s: %0d conversion strobes in %0d frames", name, conversion_strobes, frames));
        if (ready_rise_index != calibration_end)
            fail($sformatf("%s: READY rose at cycle %0d of calibration", name, ready_rise_index));
        if (ready_time > READY_LIMIT_US * 1000.0 || (path == KEPT && ready_time > KEPT_READY_US * 1000.0))
            fail($sformatf("%s: READY %0.3f us after the start", name, ready_time / 1000.0));

        // Codes against the input level that each bank sampled, with the offset left after trim
        if (valid_codes != frames)
            fail($sformatf("%s: %0d valid codes in %0d frames", name, valid_codes, frames));
        for (int n = 0; n < valid_codes; n++) begin
            ideal = ideal_code(dc_level_v[sample_frame(path) + n], residual);
            error = int'(valid_code[n]) - ideal;
            if (noise == 0.0 ? error != 0 : (error > 1 || error < -1))
                fail($sformatf("%s: code %0d is %0d, expected %0d", name, n, valid_code[n], ideal));
        end

        $display("case %-18s %-14s offset %7.3f mV noise %5.3f mV trim %2d residual %7.3f mV ready %5.3f us codes %0d failures %0d",
                 name, path.name(), offset, noise, trim, residual, ready_time / 1000.0, valid_codes,
                 failures - errors_before);
    endtask

    // One case: EN low for low_edges clock edges and enable_delay more, calibrate, convert
    task automatic run_case(string name, real offset, real noise, int frames, real tone,
                            real enable_delay, int step_forced = -1, int zeros_forced = 0,
                            real search_level = 0.0, bit full_scale = 1'b0, int low_edges = 4,
                            bit load = 1'b0, int code = 0, path_t path = SEARCH);
        prepare_case(offset, noise, frames, tone, search_level, full_scale, step_forced, zeros_forced, path);
        en = 1'b0;
        drive_trim(load, 6'(code));
        repeat (low_edges) @(posedge clk);
        #(enable_delay);
        en = 1'b1;
        check_case(name, offset, noise, frames, step_forced);
    endtask

    // A stored start with the code that a noiseless search finds, shifted by a number of steps
    task automatic run_stored(string name, real offset, real noise, int shift, path_t path,
                              int frames = 2, real enable_delay = 9.0, int step_forced = -1,
                              int zeros_forced = 0);
        int code = analytic_trim(offset) + shift;
        run_case(name, offset, noise, frames, 0.0, enable_delay, step_forced, zeros_forced,
                 .load(1'b1), .code(code < 0 ? 0 : code > 63 ? 63 : code), .path(path));
    endtask

    // Directed 8-of-16 and 9-of-16 votes on one step
    task automatic run_tie(string name, int step, int zeros);
        logic expected_bit;
        expected_bit = zeros >= MAJORITY;
        run_case(name, 0.1, 0.0, 1, 0.0, 11.0, step, zeros);
        if (trim[5 - step] !== expected_bit)
            fail($sformatf("%s: %0d zeros of 16 left trim bit %0d at %b", name, zeros, 5 - step,
                           trim[5 - step]));
    endtask

    // A state that reset never leads to, forced for one instant after the checks of cycle
    // at_cycle. The sequencer must spend the next cycle idle with its reset outputs and then
    // calibrate again, so the testbench restarts its count to follow the new calibration.
    // The new calibration takes the stored-code inputs given here. New values are driven
    // three cycles ahead of the forced state, so that they have passed the synchroniser when
    // idle hands over, while the calibration in progress keeps its own copy.
    typedef enum {UNUSED_MODE, CONVERT_UNSEARCHED, SEARCHED_EARLY, FRAME_BEYOND, LOADED,
                  UNLOADED, UNSTORED, FRAME_PAST_KEPT} lost_t;

    task automatic run_lost(string name, lost_t state, int at_cycle, real offset, int frames,
                            bit load = 1'b0, int shift = 0, path_t path = SEARCH);
        int code = analytic_trim(offset) + shift;
        code = !load ? int'(trim_in) : code < 0 ? 0 : code > 63 ? 63 : code;
        if (trim_load != load || trim_in != 6'(code)) begin
            if (cycle_index >= at_cycle - 3) fail($sformatf("%s: new inputs too close to the forced state", name));
            wait (cycle_index == at_cycle - 3);
            trim_load = load;
            trim_in = 6'(code);
        end
        wait (cycle_index == at_cycle);
        #(CHECK_DELAY + 17.0);
        prepare_case(offset, 0.0, frames, 0.0, 0.0, 1'b0, -1, 0, path);
        drive_trim(load, 6'(code));
        case (state)
            UNUSED_MODE: force dut.mode = 2'b11;
            CONVERT_UNSEARCHED: force dut.searched = 1'b0;
            SEARCHED_EARLY: force dut.searched = 1'b1;
            FRAME_BEYOND: force dut.frame = 3'd7;
            LOADED: force dut.loaded = 1'b1;
            UNLOADED: force dut.loaded = 1'b0;
            UNSTORED: force dut.stored = 1'b0;
            FRAME_PAST_KEPT: force dut.frame = 3'd5;
        endcase
        #(0.5);
        case (state)
            UNUSED_MODE: release dut.mode;
            CONVERT_UNSEARCHED, SEARCHED_EARLY: release dut.searched;
            FRAME_BEYOND, FRAME_PAST_KEPT: release dut.frame;
            LOADED, UNLOADED: release dut.loaded;
            UNSTORED: release dut.stored;
        endcase
        forget_history();
        edges_since_enable = 1;
        start_time = $realtime;
        share_lag = 1'b1;

        @(posedge clk);
        #(CHECK_DELAY);
        if (dut.mode !== 2'd0 || ready !== 1'b0)
            fail($sformatf("%s: mode %b and READY %b one cycle after the forced state", name, dut.mode, ready));
        check_case(name, offset, 0.0, frames, -1);
    endtask

    // EN low for three edges, then a calibration with the given stored-code inputs
    task automatic restart(bit load, int shift = 0);
        int code = analytic_trim(offset_mv) + shift;
        en = 1'b0;
        drive_trim(load, 6'(code < 0 ? 0 : code > 63 ? 63 : code));
        repeat (3) @(posedge clk);
        #(6.0);
        en = 1'b1;
    endtask

    // Simulated-time limit, so that a stuck case ends the run without a result
    initial begin
        #(800_000.0);
        $display("stopped at the time limit");
        $finish;
    end

    initial begin
        checking = 1'b1;

        run_case("null", 0.0, 0.0, 3, 0.0, 5.0);
        run_case("positive", 2.05, 0.0, 3, 0.2, 12.3);
        run_case("negative", -4.62, 0.0, 3, 0.2, 20.1);
        run_case("top", 9.1, 0.0, 2, 0.0, 27.0);
        run_case("bottom", -9.2, 0.0, 2, 0.0, 3.3);
        run_case("beyond", 12.0, 0.0, 2, 0.0, 16.0);
        run_case("noisy_null", 0.0, 0.45, 3, 0.2, 8.8);
        run_case("noisy_pos", 1.33, 0.45, 3, 0.0, 14.4);
        run_case("noisy_neg", -2.71, 0.45, 3, 0.2, 22.2);
        run_case("noisy_small", 0.07, 0.45, 3, 0.0, 9.9);
        run_tie("tie_8", 2, 8);
        run_tie("tie_9", 4, 9);
        run_tie("tie_8_lsb", 5, 8);

        // Restart in the middle of a conversion and in the middle of the search
        run_case("before", 1.0, 0.0, 2, 0.0, 6.0);
        wait (cycle_index == CALIBRATION_CYCLES + 3 * 32 + 10);
        #(3.1);
        en = 1'b0;
        run_case("restart", -1.0, 0.0, 2, 0.0, 19.0);
        en = 1'b0;
        #(40.0);
        en = 1'b1;
        wait (cycle_index == VOTE_FIRST + 50);
        #(5.0);
        en = 1'b0;
        run_case("after_abort", 3.0, 0.0, 2, 0.0, 4.0);

        // Full scale converts, EN falls while bank B holds it, and the input stays there
        // through the search. The leak of an unparked bank B would rail the trim.
        run_case("full_scale", 0.8, 0.0, 2, 0.0, 7.7, .full_scale(1'b1));
        wait (cycle_index == CALIBRATION_CYCLES + 32 + 28);
        #(10.0);
        en = 1'b0;
        run_case("reenable", -1.7, 0.0, 3, 0.0, 13.0, .search_level(FULL_SCALE_V));

        // EN drops for 5 ns in the middle of a search at full scale
        en = 1'b0;
        repeat (2) @(posedge clk);
        #(7.0);
        en = 1'b1;
        wait (cycle_index == VOTE_FIRST + 4 * STEP_CYCLES + 7);
        #(10.0);
        run_case("glitch", 2.6, 0.0, 2, 0.0, 5.0, .search_level(-FULL_SCALE_V), .low_edges(0));

        // Unreachable states, in a conversion and in the search
        run_lost("unused_mode", UNUSED_MODE, CALIBRATION_CYCLES + 32 + 24, -3.3, 2);
        run_lost("unsearched", CONVERT_UNSEARCHED, CALIBRATION_CYCLES + 32 + 24, 4.4, 2);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(6.0);
        en = 1'b1;
        run_lost("flag_early", SEARCHED_EARLY, VOTE_FIRST + 5 * STEP_CYCLES + 9, 0.4, 2);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(6.0);
        en = 1'b1;
        run_lost("frame_beyond", FRAME_BEYOND, VOTE_FIRST + 2 * STEP_CYCLES + 5, -0.65, 2);

        // Stored starts: a good code is kept, and its conversions are not lost after frame 0
        run_stored("kept", 1.45, 0.0, 0, KEPT, 4);
        run_stored("kept_negative", -6.1, 0.0, 0, KEPT, 3, 21.4);
        run_stored("kept_one_above", 0.38, 0.0, 1, KEPT, 2, 13.0);
        run_stored("kept_noisy", 0.6, 0.45, 0, KEPT, 3, 17.2);

        // Codes that cannot be kept fall back to the full search. Codes 0 and 63 are
        // rejected even where the null lies between the two clamped check codes.
        run_stored("two_above", -2.3, 0.0, 2, CHECKED_SEARCH, 2, 4.4);
        run_stored("two_below", 3.7, 0.0, -2, CHECKED_SEARCH, 2, 8.1);
        run_case("unwritten", -0.8, 0.0, 2, 0.0, 10.5, .load(1'b1), .code(63), .path(CHECKED_SEARCH));
        run_case("unwritten_top", 9.2, 0.0, 2, 0.0, 3.9, .load(1'b1), .code(63), .path(CHECKED_SEARCH));
        run_case("zero", 2.2, 0.0, 2, 0.0, 15.5, .load(1'b1), .code(0), .path(CHECKED_SEARCH));
        run_case("zero_bottom", -9.1, 0.0, 2, 0.0, 26.0, .load(1'b1), .code(0), .path(CHECKED_SEARCH));
        run_case("zero_at_null", 9.5, 0.0, 2, 0.0, 12.2, .load(1'b1), .code(0), .path(CHECKED_SEARCH));
        run_case("unwritten_at_null", -9.15, 0.0, 2, 0.0, 2.8, .load(1'b1), .code(63), .path(CHECKED_SEARCH));
        run_case("unwritten_noisy", 1.1, 0.45, 2, 0.0, 6.6, .load(1'b1), .code(63), .path(CHECKED_SEARCH));

        // Directed 8-of-16 votes on each check step
        run_stored("check_tie_below", 0.1, 0.0, 0, CHECKED_SEARCH, 1, 11.0, 0, 8);
        run_stored("check_tie_above", 0.1, 0.0, 0, KEPT, 1, 11.0, 1, 8);

        // Inputs changed after the calibration took them change nothing
        change_cycle = 40;
        change_load = 1'b0;
        change_code = 6'd63;
        run_stored("late_drop", 2.4, 0.0, 0, KEPT, 2, 7.0);
        change_cycle = 20;
        change_load = 1'b1;
        change_code = 6'(analytic_trim(-1.9));
        run_case("late_load", -1.9, 0.0, 2, 0.0, 12.0);
        change_cycle = 60;
        change_load = 1'b1;
        change_code = 6'(analytic_trim(0.95));
        run_case("late_code", 0.95, 0.0, 2, 0.0, 5.5, .load(1'b1), .code(63), .path(CHECKED_SEARCH));
        change_cycle = 5;
        change_load = 1'b1;
        change_code = 6'd63;
        run_stored("late_unwritten", -4.4, 0.0, 0, KEPT, 2, 18.0);

        // Unreachable states with the load flag, on each path
        restart(1'b1);
        run_lost("loaded_early", LOADED, VOTE_FIRST + STEP_CYCLES + 5, 1.2, 2, 1'b1, 0, KEPT);
        run_lost("unloaded", UNLOADED, calibration_cycles(KEPT) + 64 + 24, -2.2, 2, 1'b1, 0, KEPT);
        run_lost("both_flags", SEARCHED_EARLY, calibration_cycles(KEPT) + 64 + 24, 0.9, 2, 1'b1, 0, KEPT);
        run_lost("loaded_unstored", UNSTORED, calibration_cycles(KEPT) + 64 + 24, -0.3, 2, 1'b1, 2, CHECKED_SEARCH);
        run_lost("checked_unsearched", CONVERT_UNSEARCHED, calibration_cycles(CHECKED_SEARCH) + 64 + 24, 3.1, 2,
                 1'b1, -3, CHECKED_SEARCH);
        restart(1'b1, 40);
        run_lost("checked_flag_early", SEARCHED_EARLY, CHECK_END + 5 * STEP_CYCLES + 9, -1.4, 2, 1'b1, 0, KEPT);
        restart(1'b1);
        run_lost("kept_flag_early", SEARCHED_EARLY, CHECK_END + 10, 0.25, 2, 1'b1, 0, KEPT);
        restart(1'b1);
        run_lost("kept_frame_beyond", FRAME_PAST_KEPT, CHECK_END + 14, 5.0, 2);
        restart(1'b0);
        run_lost("loaded_in_search", LOADED, VOTE_FIRST + 3 * STEP_CYCLES + 5, -5.5, 2, 1'b1, 63, CHECKED_SEARCH);
        restart(1'b1, 50);
        run_lost("checked_frame_beyond", FRAME_BEYOND, CHECK_END + 2 * STEP_CYCLES + 3, 0.05, 2, 1'b1, 1, KEPT);

        en = 1'b0;
        repeat (3) @(posedge clk);
        checking = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
