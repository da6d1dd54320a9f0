// Trim controller bench around the analog path model
`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD = 50.0;
    localparam real DONE_NS = 975.0;
    localparam real CENTRE_DB = 15.0;
    localparam real RANGE_STEP_DB = 12.04;
    localparam real DETECTOR_TAU_NS = 25.0;
    localparam real DECISION_NS = 8.0;
    localparam int  COMMIT_HALF = 37;
    localparam int  LAST_ABORT_HALF = 35;
    localparam realtime WATCHDOG_NS = 5.0e6;

    logic       clk = 1'b0;
    logic       clk_running = 1'b1;
    logic       clk_hold_high = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       range = 1'b1;
    logic       trim_request = 1'b0;
    logic       trim_start = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;
    logic [4:0] dac;
    logic       rng;
    logic       strobe_en;
    logic       strobe;
    logic       done_sampled;

    int         checks = 0;
    int         failures = 0;
    int         unknown_outputs = 0;
    bit         watching = 1'b0;
    real        done_ns = -1.0;
    real        took_ns = -1.0;
    bit         reported = 1'b0;

    real        gain_db[32];
    real        gain_offset_db = 0.0;
    real        decision_offset_db = 0.0;
    real        slope_mv_per_db = 3.6;
    real        level_from_mv = 0.0;
    real        level_goal_mv = 0.0;
    realtime    level_since = 0.0;
    int         strobes = 0;
    realtime    strobe_times[$];
    bit         decisions[$];
    int         code_changes = 0;
    int         done_rises = 0;
    realtime    done_rose = -1.0;
    realtime    e0_time = -1.0;
    bit         clock_stopped = 1'b0;

    sar_controller dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .range      (range),
        .trim_start (trim_start),
        .cmp        (cmp),
        .code       (code),
        .done       (done),
        .dac        (dac),
        .rng        (rng),
        .strobe_en  (strobe_en)
    );

    // Run the clock, stopped low as in sleep or held high
    always #(PERIOD / 2) if (clk_running || (clk && !clk_hold_high)) clk = ~clk;

    // Launch trim_start and sample done from the user's flops
    always @(posedge clk) trim_start <= trim_request;
    always @(posedge clk) done_sampled <= done;

    // Tabulate the high-range gain against code
    // Stage 2 is 32 + code unit slices, so the steps run from 0.27 dB at code 0 to 0.14 dB at
    // code 31, with 15 dB at midscale before the case's own offset.
    initial
        for (int index = 0; index < 32; index++)
            gain_db[index] = CENTRE_DB + 20.0 * $log10((32.0 + index) / 48.0);

    // Place the reference detector at the threshold
    // A detector's output is proportional to its input amplitude, so a slope of S mV per dB at
    // the threshold puts the reference detector at 20 S / ln 10.
    function automatic real reference_mv();
        return slope_mv_per_db * 20.0 / $ln(10.0);
    endfunction

    function automatic real margin_db(input int index, input bit high_range);
        return gain_db[index] - (high_range ? 0.0 : RANGE_STEP_DB) + gain_offset_db
               - CENTRE_DB - decision_offset_db;
    endfunction

    // Look for X or Z on a vector
    // Icarus 13 gives $isunknown of a concatenation of three or more signals as 1 whatever
    // their values, so each vector is packed into one variable first.
    function automatic bit unknown(input logic [12:0] bits);
        return $isunknown(bits);
    endfunction

    function automatic bit outputs_unknown();
        return unknown({code, done, dac, rng, strobe_en});
    endfunction

    // Settle the output detector for the present dac, range and en
    function automatic real goal_mv();
        if (!en || unknown({7'd0, dac, rng}))
            return 0.0;
        return reference_mv() * $pow(10.0, margin_db(int'(dac), rng) / 20.0);
    endfunction

    function automatic real level_mv();
        return level_goal_mv + (level_from_mv - level_goal_mv)
               * $exp(-($realtime - level_since) / DETECTOR_TAU_NS);
    endfunction

    // Follow the detector to a new level
    task automatic retarget();
        level_from_mv = level_mv();
        level_since = $realtime;
        level_goal_mv = goal_mv();
    endtask

    always @(dac or rng or en) retarget();

    // Model the comparator and its SR latch
    // The latch holds each answer until the next strobe.
    assign strobe = clk && strobe_en;

    always @(posedge strobe) begin : decide
        bit decision;
        decision = level_mv() > reference_mv();
        strobes++;
        strobe_times.push_back($realtime);
        decisions.push_back(decision);
        #(DECISION_NS) cmp = decision;
    end

    // Count unknown outputs from the first reset release on
    initial begin
        @(posedge rst_n);
        watching = 1'b1;
        if (outputs_unknown())
            unknown_outputs++;
    end

    always @(code or done or dac or rng or strobe_en or clk)
        if (watching && outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN %0.1f ns: code %b, done %b, dac %b, rng %b, strobe_en %b",
                         $realtime, code, done, dac, rng, strobe_en);
        end

    // Watch the strobe enable, code and done
    always @(strobe_en)
        if (watching && rst_n && clk)
            check(1'b0, "strobe_en changed while clk was high, so a strobe is cut short");

    always @(code) code_changes++;

    always @(posedge done) begin
        done_rises++;
        if (done_rose < 0.0)
            done_rose = $realtime;
    end

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Print the figures once
    task automatic report();
        if (reported)
            return;
        reported = 1'b1;
        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("done_ns = %0.1f", done_ns);
    endtask

    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "bench ran past its watchdog");
        report();
        $finish(0);
    end

    // Set up a case
    // The gain offset puts the threshold halfway between the target code and the next, or
    // 0.2 dB above the top code for target 31.
    task automatic set_case(input int target, input real offset_db, input real slope);
        real threshold_at;
        decision_offset_db = offset_db;
        slope_mv_per_db = slope;
        if (target < 31)
            threshold_at = (gain_db[target] + gain_db[target + 1]) / 2.0;
        else
            threshold_at = gain_db[31] + 0.2;
        gain_offset_db = CENTRE_DB + offset_db - threshold_at;
        retarget();
        check(reference_code() == target, $sformatf("case for target %0d reaches code %0d in the model",
                                                    target, reference_code()));
    endtask

    // Find the code that a settled search reaches, over every code
    function automatic int reference_code();
        int found;
        found = 0;
        for (int index = 0; index < 32; index++)
            if (margin_db(index, 1'b1) <= 0.0)
                found = index;
        return found;
    endfunction

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Lower trim_start and let en settle before a trim
    task automatic prepare();
        trim_request = 1'b0;
        wait_edges(4);
        #1;
    endtask

    // Raise trim_start from the user's flop and return at E0
    task automatic launch(output realtime launched);
        @(negedge clk) trim_request = 1'b1;
        @(posedge clk);
        launched = $realtime;
        strobe_times.delete();
        decisions.delete();
        strobes = 0;
        done_rose = -1.0;
        done_rises = 0;
        @(posedge clk);
        e0_time = $realtime;
        clock_stopped = 1'b0;
    endtask

    task automatic check_idle(input logic [4:0] held_code, input logic held_done, input string label);
        check(code === held_code && dac === held_code && done === held_done && rng === range
              && strobe_en === 1'b0,
              $sformatf("%s: idle with code %05b, dac %05b, done %b, rng %b (expected code %05b, done %b)",
                        label, code, dac, done, rng, held_code, held_done));
    endtask

    // Watch for a trim that should not start
    task automatic expect_idle(input int periods, input logic [4:0] held_code, input logic held_done,
                               input string label);
        int   first;
        bit   moved;
        first = strobes;
        moved = 1'b0;
        repeat (2 * periods) begin
            @(clk) #2;
            if (code !== held_code || dac !== held_code || done !== held_done || rng !== range
                || strobe_en !== 1'b0)
                moved = 1'b1;
        end
        check(!moved && strobes == first,
              $sformatf("%s: nothing starts, code %05b and done %b kept", label, held_code, held_done));
    endtask

    // Follow a trim edge by edge against the protocol
    task automatic follow_trim(input string label, output logic [4:0] result);
        realtime    launched;
        logic [4:0] previous;
        logic [4:0] trial;
        int         bit_number;
        int         changes;
        bit         strobe_due;
        bit         steps_ok;
        bit         outputs_ok;
        string      first_error;

        prepare();
        previous = code;
        launch(launched);
        changes = code_changes;
        #1;
        check(done_sampled === 1'b0, $sformatf("%s: done sampled low at E0", label));
        check(dac === 5'b10000 && rng === 1'b1 && done === 1'b0 && code === previous,
              $sformatf("%s: E0 loads 10000, forces range, keeps code (dac %05b rng %b done %b code %05b)",
                        label, dac, rng, done, code));

        // Step through the half periods up to E18.5
        trial = 5'b10000;
        outputs_ok = 1'b1;
        first_error = "";
        for (int half = 1; half <= COMMIT_HALF; half++) begin
            @(clk) #2;
            bit_number = (half - 5) / 8;
            if (half >= 5 && (half - 5) % 8 == 0 && bit_number < decisions.size()) begin
                if (decisions[bit_number])
                    trial[4 - bit_number] = 1'b0;
                if (bit_number < 4)
                    trial[3 - bit_number] = 1'b1;
            end
            strobe_due = (half % 8 == 3 || half % 8 == 4) && half < COMMIT_HALF;
            if (half < COMMIT_HALF) begin
                if (dac !== trial || rng !== 1'b1 || done !== 1'b0 || code !== previous
                    || strobe_en !== strobe_due) begin
                    if (outputs_ok)
                        first_error = $sformatf("E%0.1f: dac %05b (expected %05b), rng %b, done %b, code %05b, strobe_en %b",
                                                half / 2.0, dac, trial, rng, done, code, strobe_en);
                    outputs_ok = 1'b0;
                end
            end
        end
        check(outputs_ok, $sformatf("%s: trial, range, done and strobe follow the plan (%s)", label, first_error));

        // Check the strobes and the commit at E18.5
        steps_ok = strobes == 5;
        for (int index = 0; index < strobe_times.size() && index < 5; index++)
            if (strobe_times[index] != launched + PERIOD * (3 + 4 * index))
                steps_ok = 1'b0;
        check(steps_ok, $sformatf("%s: five strobes at E2, E6, E10, E14 and E18 (%0d strobes)", label, strobes));
        check(code === trial && dac === trial && done === 1'b1 && rng === range,
              $sformatf("%s: E18.5 commits code %05b (code %05b, dac %05b, done %b, rng %b)",
                        label, trial, code, dac, done, rng));

        // Measure done, waiting a bounded time if it is late
        for (int periods = 0; periods < 20 && done_rose < 0.0; periods++)
            @(posedge clk);
        if (done_rose < 0.0) begin
            check(1'b0, $sformatf("%s: done did not rise", label));
            took_ns = $realtime - launched;
        end else begin
            took_ns = done_rose - launched;
        end
        check(took_ns == DONE_NS, $sformatf("%s: done %0.1f ns after trim_start", label, took_ns));

        // Check that the result holds
        wait_edges(3);
        #2;
        check(code_changes - changes <= 1 && done_rises == 1,
              $sformatf("%s: code changes once and done rises once", label));
        check(code === 5'(reference_code()),
              $sformatf("%s: code %05b for model code %05b", label, code, 5'(reference_code())));
        check_idle(5'(reference_code()), 1'b1, label);
        result = code;
    endtask

    // Start a trim and return 5 ns after half period half from E0
    task automatic start_until(input int half, output logic [4:0] previous);
        realtime launched;
        prepare();
        previous = code;
        launch(launched);
        repeat (half) @(clk);
        #5;
    endtask

    // Stop the clock at its present level
    task automatic stop_clock();
        clk_hold_high = clk;
        clk_running = 1'b0;
        clock_stopped = 1'b1;
    endtask

    task automatic start_clock();
        clk_running = 1'b1;
        @(clk);
        clk_hold_high = 1'b0;
    endtask

    // Check, after the trim's last edge, that it was aborted or completed
    task automatic expect_outcome(input bit aborted, input logic [4:0] previous, input int changes,
                                  input string label);
        if (aborted && !clock_stopped && $realtime < e0_time + 18.5 * PERIOD) begin
            #(e0_time + 18.5 * PERIOD + 2.0 - $realtime);
            check(dac === previous && done === 1'b0,
                  $sformatf("%s: dac back at code %05b and done low at E18.5 (dac %05b, done %b)",
                            label, previous, dac, done));
        end
        wait_edges(24);
        #2;
        if (aborted) begin
            check(code_changes == changes && done_rises == 0,
                  $sformatf("%s: code never changes and done never rises", label));
            check_idle(previous, 1'b0, $sformatf("%s: aborted", label));
        end else begin
            check_idle(5'(reference_code()), 1'b1, $sformatf("%s: completed", label));
        end
    endtask

    logic [4:0] result;
    logic [4:0] previous;
    int         changes;
    int         targets[] = '{0, 31, 16, 15, 1, 30, 12, 5, 27};
    real        offsets[] = '{-0.45, 0.0, 0.35};
    real        slopes[] = '{1.6, 3.6};
    int         lengths[] = '{1, 10, 24, 26, 49, 51, 120, 400, 2000};

    initial begin
        $display("Trim controller bench around the analog path model");

        // Reset with every input known
        $display("sequence: reset");
        #1 rst_n = 1'b0;
        #1 check(!outputs_unknown(), "outputs known as soon as rst_n falls");
        check(code === 5'b10000 && done === 1'b0 && dac === 5'b10000 && strobe_en === 1'b0,
              "reset sets code 10000, done low");
        wait_edges(3);
        #3 rst_n = 1'b1;
        en = 1'b1;
        set_case(12, 0.0, 3.6);
        expect_idle(6, 5'b10000, 1'b0, "after reset");

        // Time a plain trim
        $display("sequence: plain trim");
        follow_trim("plain trim", result);
        done_ns = took_ns;

        // Reach every code with offsets of both signs and two slopes
        $display("sequence: every target code");
        foreach (slopes[s])
            foreach (offsets[o])
                for (int target = 0; target < 32; target++) begin
                    set_case(target, offsets[o], slopes[s]);
                    follow_trim($sformatf("target %0d, offset %0.2f dB, slope %0.1f mV/dB", target,
                                          offsets[o], slopes[s]), result);
                end

        // Saturate at both ends
        $display("sequence: gain beyond the code range");
        set_case(0, 0.2, 3.6);
        gain_offset_db = gain_offset_db + 1.0;
        retarget();
        follow_trim("gain too high for every code", result);
        check(result === 5'b00000, "gain too high for every code ends at 00000");
        set_case(31, -0.3, 1.6);
        gain_offset_db = gain_offset_db - 1.0;
        retarget();
        follow_trim("gain too low for every code", result);
        check(result === 5'b11111, "gain too low for every code ends at 11111");

        // Re-trim from the end codes
        $display("sequence: re-trims from 00000 and 11111");
        foreach (targets[t]) begin
            set_case(0, -0.2, 1.6);
            follow_trim("trim to 00000", result);
            set_case(targets[t], 0.25, 1.6);
            follow_trim($sformatf("re-trim from 00000 to %0d", targets[t]), result);
            set_case(31, 0.3, 3.6);
            follow_trim("trim to 11111", result);
            set_case(targets[t], -0.35, 3.6);
            follow_trim($sformatf("re-trim from 11111 to %0d", targets[t]), result);
        end

        // Start in the low range and move range during a trim
        // E0 steps the output detector by 12 dB here, which settles to 0.12 dB by the bit-4
        // strobe, so these targets keep midscale well away from the threshold.
        $display("sequence: range");
        range = 1'b0;
        set_case(5, 0.1, 3.6);
        follow_trim("trim started in the low range", result);
        check(rng === 1'b0, "rng follows a low range pin after done");
        set_case(27, -0.1, 1.6);
        fork
            follow_trim("range toggled during the trim", result);
            begin
                #(PERIOD * 7.3) range = 1'b1;
                #(PERIOD * 4.1) range = 1'b0;
                #(PERIOD * 6.0) range = 1'b1;
                #(PERIOD * 5.9) range = 1'b0;
            end
        join
        range = 1'b1;
        #1 check(rng === 1'b1, "rng follows the range pin when idle");

        // Hold trim_start high through an en toggle and through rst_n
        $display("sequence: trim_start held high");
        set_case(9, 0.0, 3.6);
        follow_trim("trim before trim_start is held", result);
        check(trim_request === 1'b1, "trim_start still high");
        @(negedge clk) en = 1'b0;
        wait_edges(6);
        @(negedge clk) en = 1'b1;
        expect_idle(40, 5'd9, 1'b1, "trim_start held high through an en toggle");
        @(posedge clk) #7 en = 1'b0;
        #1 en = 1'b1;
        expect_idle(40, 5'd9, 1'b1, "trim_start held high through a 1 ns en low");
        rst_n = 1'b0;
        #1 check_idle(5'b10000, 1'b0, "rst_n with trim_start high");
        #(2 * PERIOD);
        @(posedge clk) #3 rst_n = 1'b1;
        expect_idle(40, 5'b10000, 1'b0, "trim_start held high through rst_n");
        set_case(20, 0.0, 3.6);
        follow_trim("trim after trim_start is lowered", result);

        // Reset during a trim, at several half periods, clock running and stopped
        $display("sequence: rst_n during a trim");
        for (int half = 0; half <= 38; half += 5) begin
            set_case(3, 0.0, 3.6);
            start_until(half, previous);
            if (half % 2)
                stop_clock();
            rst_n = 1'b0;
            #1 check_idle(5'b10000, 1'b0, $sformatf("rst_n at half period %0d", half));
            #(PERIOD);
            if (!clk_running)
                start_clock();
            @(posedge clk) #3 rst_n = 1'b1;
            expect_idle(30, 5'b10000, 1'b0, $sformatf("after rst_n at half period %0d", half));
            set_case(22, 0.0, 3.6);
            follow_trim($sformatf("trim after rst_n at half period %0d", half), result);
        end

        // Drop en for any length during a trim, clock running
        $display("sequence: en lows of any length, clock running");
        foreach (lengths[l]) begin
            set_case(3, 0.0, 3.6);
            start_until(13 + l % 4, previous);
            changes = code_changes;
            en = 1'b0;
            #(lengths[l]) en = 1'b1;
            expect_outcome(1'b1, previous, changes, $sformatf("%0d ns en low", lengths[l]));
            expect_idle(10, previous, 1'b0, $sformatf("%0d ns en low: no restart", lengths[l]));
            set_case(22, 0.0, 3.6);
            follow_trim($sformatf("trim after %0d ns en low", lengths[l]), result);
        end

        // Drop en while the clock is stopped, low or high
        $display("sequence: en lows of any length, clock stopped");
        foreach (lengths[l]) begin
            set_case(3, 0.0, 3.6);
            start_until(6 + l, previous);
            changes = code_changes;
            stop_clock();
            #20 en = 1'b0;
            #(lengths[l]) en = 1'b1;
            #20 start_clock();
            expect_outcome(1'b1, previous, changes, $sformatf("%0d ns en low, clk stopped", lengths[l]));
            set_case(22, 0.0, 3.6);
            follow_trim($sformatf("trim after %0d ns en low with clk stopped", lengths[l]), result);
        end

        // Hold en low across a clock stop and restart
        set_case(3, 0.0, 3.6);
        start_until(9, previous);
        changes = code_changes;
        stop_clock();
        #30 en = 1'b0;
        #200 start_clock();
        wait_edges(5);
        #3 en = 1'b1;
        expect_outcome(1'b1, previous, changes, "en low across a clock restart");
        set_case(22, 0.0, 3.6);
        follow_trim("trim after en low across a clock restart", result);

        // Drop en at every half period from E0 to E19
        // A low that starts before the bit-0 strobe at E18 aborts, and a later one finds the
        // trim complete.
        $display("sequence: en dropped at every half period from E0 to E19");
        for (int half = 0; half <= 38; half++)
            for (int variant = 0; variant < 3; variant++) begin
                string label;
                label = $sformatf("en low at half period %0d from E0", half);
                if (variant == 0)
                    label = {label, ", 10 ns, clk running"};
                else if (variant == 1)
                    label = {label, ", 8 periods, clk running"};
                else
                    label = {label, ", clk stopped"};
                set_case(3 + variant, 0.0, 3.6);
                start_until(half, previous);
                changes = code_changes;
                if (variant == 0) begin
                    en = 1'b0;
                    #10 en = 1'b1;
                end else if (variant == 1) begin
                    en = 1'b0;
                    #(8 * PERIOD) en = 1'b1;
                end else begin
                    stop_clock();
                    #60 en = 1'b0;
                    #150 en = 1'b1;
                    #60 start_clock();
                end
                expect_outcome(half <= LAST_ABORT_HALF, previous, changes, label);
                set_case(22, 0.0, 3.6);
                follow_trim($sformatf("trim after %s", label), result);
            end

        // Release en at each clock phase
        $display("sequence: en released at each clock phase");
        for (int phase = 0; phase < 50; phase += 5) begin
            @(posedge clk) #1 en = 1'b0;
            trim_request = 1'b0;
            wait_edges(4);
            #(phase) en = 1'b1;
            expect_idle(6, code, 1'b1, $sformatf("en released %0d ns after a rising edge", phase));
            set_case(phase / 2 + 4, 0.0, 3.6);
            follow_trim($sformatf("trim after en released at %0d ns", phase), result);
        end

        // Ignore trim_start rising again during a trim
        $display("sequence: trim_start rising during a trim");
        set_case(4, 0.0, 3.6);
        start_until(9, previous);
        trim_request = 1'b0;
        wait_edges(2);
        trim_request = 1'b1;
        wait_edges(16);
        #2 check_idle(5'd4, 1'b1, "trim_start rising during a trim is ignored");
        expect_idle(30, 5'd4, 1'b1, "no second trim after the ignored start");

        report();
        $finish(0);
    end

endmodule
