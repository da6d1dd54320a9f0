// Trim controller testbench
`timescale 1ns / 1ps

module sar_controller_tb;

    localparam real PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       clk_running = 1'b1;
    logic       clk_hold_high = 1'b0;
    logic       done_sampled;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       range = 1'b0;
    logic       trim_start = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;
    logic [4:0] dac;
    logic       rng;
    logic       strobe_en;
    logic       strobe;

    int         passed = 0;
    int         failed = 0;
    int         target = 16;
    int         strobes = 0;
    realtime    start_time;
    realtime    done_time;
    int         goals[] = '{0, 31, 16, 1, 30, 12, 5, 27, 21, 15, 17};
    int         abort_edges[] = '{1, 4, 7, 10, 13, 15};
    int         goal;
    int         phase;
    int         half;
    int         stopped;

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

    // The clock can be stopped low, as a microcontroller gates it in sleep, or held high
    always #(PERIOD / 2) if (clk_running || (clk && !clk_hold_high)) clk = ~clk;

    // A user's flop on done, clocked on rising edges
    always @(posedge clk) done_sampled <= done;

    // Model the comparator and its SR latch
    // The output envelope is the larger when the trial code is above the target, and the
    // answer is held until the next strobe, as the latch holds it.
    assign strobe = clk && strobe_en;

    always @(posedge strobe) begin
        strobes++;
        #2 cmp = (int'(dac) > target);
    end

    // Record done rising
    always @(posedge done) done_time = $realtime;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
            $display("%8.1f ns  pass  %s", $realtime, message);
        end else begin
            failed++;
            $display("%8.1f ns  FAIL  %s", $realtime, message);
        end
    endtask

    task automatic check_known(input string message);
        check((^{code, done, dac, rng, strobe_en}) !== 1'bx,
              $sformatf("%s (%b %b %b %b %b)", message, code, done, dac, rng, strobe_en));
    endtask

    task automatic reset_and_enable();
        rst_n = 1'b0;
        #(3 * PERIOD);
        check_known("outputs known during reset");
        check(code == 5'b10000 && done == 1'b0, "reset sets code 10000 and done low");
        @(posedge clk) #3 rst_n = 1'b1;
        en = 1'b1;
        repeat (4) @(posedge clk);
        check_known("outputs known after reset");
    endtask

    // Launch trim_start on a rising edge and wait for done
    task automatic run_trim(input int goal, input string label);
        int   edges;
        logic saw_low;
        target = goal;
        strobes = 0;
        trim_start = 1'b0;
        repeat (2) @(posedge clk);
        start_time = $realtime;
        #1 trim_start = 1'b1;
        @(posedge clk) #1;
        check(done_sampled == 1'b0,
              $sformatf("%s: a flop clocked at E0 samples done low", label));
        check(done == 1'b0 && dac == 5'b10000 && rng == 1'b1,
              $sformatf("%s: E0 lowers done, loads 10000, forces range", label));
        edges = 0;
        saw_low = 1'b0;
        while (!done && edges < 40) begin
            @(negedge clk) #1;
            if (!done && rng !== 1'b1)
                saw_low = 1'b1;
            edges++;
        end
        check(done == 1'b1, $sformatf("%s: done rises", label));
        check(!saw_low, $sformatf("%s: range held high through the trim", label));
        check(strobes == 5, $sformatf("%s: five strobes (%0d)", label, strobes));
        check(code == 5'(goal), $sformatf("%s: code %05b for target %05b", label, code, 5'(goal)));
        check(dac == code, $sformatf("%s: dac follows code after done", label));
        check(done_time - start_time <= 1000.0,
              $sformatf("%s: done %0.1f ns after trim_start", label, done_time - start_time));
        check(done_time - start_time > 974.0 && done_time - start_time < 977.0,
              $sformatf("%s: done at the expected 975 ns", label));
        check(rng == range, $sformatf("%s: range follows the pin after done", label));
        check_known($sformatf("%s: outputs known after the trim", label));
    endtask

    // Start a trim towards code 3 and return at rising edge E(edge_number)
    // E0 is the first rising edge after trim_start rises.
    task automatic start_trim_until(input int edge_number);
        target = 3;
        trim_start = 1'b0;
        repeat (2) @(posedge clk);
        #1 trim_start = 1'b1;
        repeat (edge_number + 1) @(posedge clk);
    endtask

    // Check, four edges on, that a trim from code 22 was aborted
    task automatic expect_aborted(input string label);
        repeat (4) @(posedge clk);
        #1;
        check(dac == 5'd22 && code == 5'd22 && done == 1'b0 && rng == range,
              $sformatf("%s: dac back to code 22, done low", label));
    endtask

    // Check, four edges on, that a trim towards code 3 completed
    task automatic expect_completed(input string label);
        repeat (4) @(posedge clk);
        #1;
        check(dac == 5'd3 && code == 5'd3 && done == 1'b1 && rng == range,
              $sformatf("%s: trim completed, code 3 and done high", label));
    endtask

    // Watch for a trim that should not start
    task automatic expect_idle(input int periods, input logic [4:0] held_code, input logic held_done,
                               input string label);
        logic started;
        started = 1'b0;
        repeat (periods) begin
            @(negedge clk) #1;
            if (rng !== range || dac !== held_code || done !== held_done || strobe_en !== 1'b0)
                started = 1'b1;
        end
        check(!started, $sformatf("%s: nothing starts, code and done kept", label));
    endtask

    initial begin

        $display("Trim controller testbench");

        // Reset with all inputs known
        #1 rst_n = 1'b0;
        #1 check_known("outputs known as soon as rst_n is asserted");
        reset_and_enable();

        // Plain trims
        foreach (goals[i])
            run_trim(goals[i], $sformatf("trim %0d", goals[i]));

        // Re-trims from the end codes
        run_trim(0, "re-trim to 00000");
        run_trim(31, "re-trim from 00000 to 11111");
        run_trim(0, "re-trim from 11111 to 00000");

        // Range during and after a trim
        range = 1'b1;
        run_trim(9, "trim with range high");
        range = 1'b0;
        #1 check(rng == 1'b0, "range low follows the pin when idle");

        // Hold trim_start high through an en toggle
        check(trim_start == 1'b1, "trim_start still high");
        @(negedge clk) en = 1'b0;
        repeat (6) @(posedge clk);
        @(negedge clk) en = 1'b1;
        expect_idle(60, 5'd9, 1'b1, "trim_start held through en toggle");

        // Hold trim_start high through rst_n
        rst_n = 1'b0;
        #(2 * PERIOD);
        check(code == 5'b10000 && done == 1'b0, "rst_n mid-run sets code 10000 and done low");
        @(posedge clk) #3 rst_n = 1'b1;
        expect_idle(60, 5'b10000, 1'b0, "trim_start held through rst_n");

        // Abort with en at each bit of the search
        run_trim(22, "trim before aborts");
        foreach (abort_edges[k]) begin
            start_trim_until(abort_edges[k]);
            #7 en = 1'b0;
            expect_aborted($sformatf("en low after E%0d", abort_edges[k]));
            expect_idle(10, 5'd22, 1'b0, $sformatf("en low after E%0d: stays aborted", abort_edges[k]));
            @(negedge clk) en = 1'b1;
            expect_idle(20, 5'd22, 1'b0, $sformatf("en back after E%0d: no restart", abort_edges[k]));
        end
        run_trim(22, "trim after aborts");

        // A 40 ns low of en between two rising edges still aborts
        foreach (abort_edges[k]) begin
            start_trim_until(abort_edges[k]);
            #5 en = 1'b0;
            #40 en = 1'b1;
            expect_aborted($sformatf("40 ns en low after E%0d", abort_edges[k]));
            expect_idle(30, 5'd22, 1'b0, $sformatf("40 ns en low after E%0d: no restart", abort_edges[k]));
        end
        run_trim(22, "trim after short en lows");

        // en low while clk is stopped aborts the trim, which does not resume on wake-up
        start_trim_until(7);
        @(negedge clk) clk_running = 1'b0;
        #100 en = 1'b0;
        #300 en = 1'b1;
        #100 clk_running = 1'b1;
        expect_aborted("en low with clk stopped");
        expect_idle(30, 5'd22, 1'b0, "en low with clk stopped: the old trim does not resume");
        run_trim(22, "trim after a stopped clock");

        // Drop en at every half period from E0 to E19
        // A low that starts before the bit-0 strobe at E18 aborts the trim, and a later one
        // finds it complete. The stopped clock keeps the level it has after the edge.
        for (half = 0; half <= 38; half++) begin
            for (stopped = 0; stopped < 2; stopped++) begin
                string label;
                label = $sformatf("en low at E%0d + 5 ns", half / 2);
                if (half % 2)
                    label = $sformatf("en low at E%0d.5 + 5 ns", half / 2);
                label = {label, stopped ? ", clk stopped" : ", clk running"};
                start_trim_until(half / 2);
                if (half % 2)
                    @(negedge clk);
                #5;
                if (stopped) begin
                    clk_hold_high = clk;
                    clk_running = 1'b0;
                    #100 en = 1'b0;
                    #200 en = 1'b1;
                    #100 clk_running = 1'b1;
                    clk_hold_high = 1'b0;
                end else begin
                    en = 1'b0;
                    #10 en = 1'b1;
                end
                if (half < 36) begin
                    expect_aborted(label);
                    expect_idle(20, 5'd22, 1'b0, $sformatf("%s: no restart", label));
                end else begin
                    expect_completed(label);
                    expect_idle(20, 5'd3, 1'b1, $sformatf("%s: no restart", label));
                end
                run_trim(22, $sformatf("trim after %s", label));
            end
        end

        // Release en at each clock phase
        for (phase = 0; phase < 50; phase += 5) begin
            @(posedge clk) #1 en = 1'b0;
            trim_start = 1'b0;
            repeat (4) @(posedge clk);
            #(phase) en = 1'b1;
            expect_idle(6, code, 1'b1, $sformatf("en released %0d ns after a rising edge", phase));
            goal = (phase / 5) * 3 + 1;
            run_trim(goal, $sformatf("trim after en released at %0d ns", phase));
        end

        // Ignore trim_start rising again during a trim
        target = 4;
        trim_start = 1'b0;
        repeat (2) @(posedge clk);
        start_time = $realtime;
        #1 trim_start = 1'b1;
        repeat (6) @(posedge clk);
        #1 trim_start = 1'b0;
        repeat (2) @(posedge clk);
        #1 trim_start = 1'b1;
        for (int edges = 0; edges < 40 && !done; edges++)
            @(negedge clk);
        #1;
        check(code == 5'd4 && done_time - start_time > 974.0 && done_time - start_time < 977.0,
              "trim_start rising during a trim is ignored");
        expect_idle(30, 5'd4, 1'b1, "no second trim after the ignored start");

        $display("done_ns = %0.1f", done_time - start_time);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller testbench failed");
        $finish;
    end

endmodule
