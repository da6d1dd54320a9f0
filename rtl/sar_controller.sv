// Gain trim controller
`timescale 1ns / 1ps

module sar_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       range,
    input  logic       trim_start,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic [4:0] dac,
    output logic       rng,
    output logic       strobe_en
);

    localparam logic [4:0] MIDSCALE = 5'b10000;
    localparam logic [4:0] LAST_COUNT = 5'd18;

    logic       reset_meta, reset_sync_n;
    logic       en_seen, en_meta, en_sync;
    logic       en_held;
    logic       start_seen;
    logic       busy;
    logic       finishing;
    logic [4:0] count;
    logic [4:0] trial;
    logic       done_flag;
    logic       running;
    logic       start;
    logic [2:0] bit_index;

    // Release reset on clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Catch every low of en
    // en low clears en_seen at once and the next rising edge sets it again, so a low shorter
    // than a period, or one taken while clk is stopped, still reaches the synchroniser.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            en_seen <= 1'b0;
        else
            en_seen <= 1'b1;
    end

    // Synchronise en
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en_seen;
            en_sync <= en_meta;
        end
    end

    // Detect a rising trim_start
    // The detector resets to 1 and is held at 1 while en is low, so a level that stays high
    // through reset or an en toggle is never taken as a new start.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            start_seen <= 1'b1;
        else if (!en_sync)
            start_seen <= 1'b1;
        else
            start_seen <= trim_start;
    end

    assign start = en_sync && trim_start && !start_seen && !busy;

    // Keep en through the trim for the commit
    // busy falls only at the third rising edge after en does, too late for a low that starts
    // after E16, so bit 0 is committed only if en_seen was high at every rising edge from E0 to
    // the bit-0 strobe at E18. A low that starts after E18 finds every decision taken, and the
    // trim completes.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            en_held <= 1'b0;
        else if (start)
            en_held <= en_seen;
        else if (!en_seen)
            en_held <= 1'b0;
    end

    // Sequence the trim on rising edges
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            busy  <= 1'b0;
            count <= 5'd0;
        end else if (!en_sync) begin
            busy  <= 1'b0;
            count <= 5'd0;
        end else if (start) begin
            busy  <= 1'b1;
            count <= 5'd0;
        end else if (busy) begin
            if (count == LAST_COUNT)
                busy <= 1'b0;
            count <= count + 5'd1;
        end
    end

    // The result lands on the falling edge E18.5, half a period before busy drops, so
    // finishing ends the trim at that edge for dac, rng and done.
    assign running = busy && !finishing;

    // Decide bits on falling edges
    assign bit_index = 3'd4 - 3'(count[4:2]);

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            strobe_en <= 1'b0;
            finishing <= 1'b0;
            trial     <= MIDSCALE;
            code      <= MIDSCALE;
            done_flag <= 1'b0;
        end else begin
            finishing <= busy && (count == LAST_COUNT);
            if (!running) begin
                strobe_en <= 1'b0;
                trial     <= MIDSCALE;
            end else begin
                strobe_en <= (count[1:0] == 2'd1) && (count < LAST_COUNT);
                if (count == 5'd0)
                    done_flag <= 1'b0;
                if (count[1:0] == 2'd2) begin
                    // Clear the trial bit when the output envelope is the larger
                    if (cmp)
                        trial[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        trial[bit_index - 3'd1] <= 1'b1;
                    end else if (en_held) begin
                        code      <= {trial[4:1], !cmp};
                        done_flag <= 1'b1;
                    end
                end
            end
        end
    end

    // Drive outputs
    // done falls as soon as a start is seen, ahead of E0, so that a user who launches
    // trim_start on one edge and samples done at the next (E0) never takes an earlier
    // trim's done for this one.
    assign done = done_flag && !running && !start;
    assign dac  = running ? trial : code;
    assign rng  = running ? 1'b1 : range;

endmodule
