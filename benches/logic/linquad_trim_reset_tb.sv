// linquad trim controller reset test

`timescale 1ns / 1ps

module linquad_trim_reset_tb;

    localparam int LIMIT_CYCLES = 20000;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic start, range, track, released;
    logic meas_req, busy, done, chain_valid, err_valid;
    logic signed [7:0] err;
    logic [3:0] code;
    int failures = 0;
    int unknown_edges = 0;
    logic reset_seen = 1'b0;

    always #50 clk = !clk;

    // Leave every input unknown until the first release
    assign err_valid = released ? chain_valid : 1'bx;

    linquad_trim dut (
        .clk(clk), .rst_n(rst_n), .start(start), .range(range), .track(track), .meas_req(meas_req),
        .err(err), .err_valid(err_valid), .code(code), .busy(busy), .done(done)
    );

    linquad_chain chain (
        .clk(clk), .rst_n(rst_n), .meas_req(meas_req), .code(code), .range(range), .track(track),
        .err(err), .err_valid(chain_valid)
    );

    // Check every output at both clock edges once reset has been asserted
    task automatic check_outputs(input string where);
        if ((^{meas_req, code, busy, done}) === 1'bx) begin
            unknown_edges++;
            if (unknown_edges <= REPORT_LIMIT)
                $display("violation: unknown output %s at %0d ns: meas_req %b code %b busy %b done %b",
                         where, $time, meas_req, code, busy, done);
        end
    endtask

    always @(negedge rst_n) reset_seen <= 1'b1;

    always @(posedge clk or negedge clk)
        if (reset_seen || rst_n === 1'b0)
            check_outputs("at a clock edge");

    task automatic trim(input int crossing);
        logic finished = 1'b0;
        for (int index = 0; index < 16; index++) begin
            int value = 8 * (crossing - index) + 3;
            chain.err_table[0][index] = 8'(value);
            chain.err_table[1][index] = 8'(value);
            chain.track_table[0][index] = 8'(value);
            chain.track_table[1][index] = 8'(value);
        end
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        for (int count = 0; count < LIMIT_CYCLES && !finished; count++) begin
            @(posedge clk);
            finished = done === 1'b1;
        end
        if (!finished || code !== 4'(crossing)) begin
            $display("violation: trim to code %0d ended at code %b, done %b", crossing, code, done);
            failures++;
        end else
            $display("reset: trim ended at code %0d", code);
    endtask

    task automatic check_reset_values(input string where);
        #1;
        if (meas_req !== 1'b0 || code !== 4'd0 || busy !== 1'b0 || done !== 1'b0) begin
            $display("violation: %s: meas_req %b code %b busy %b done %b", where, meas_req, code, busy, done);
            failures++;
        end
        if (dut.range_sync !== 3'b000 || dut.track_sync !== 3'b000) begin
            $display("violation: %s: range_sync %b track_sync %b", where, dut.range_sync, dut.track_sync);
            failures++;
        end
    endtask

    // Follow RANGE and TRACK through their synchronizers after a release with
    // both pins high. TRACK must reach the controller exactly as RANGE does.
    task automatic check_synchronizers();
        for (int count = 1; count <= 3; count++) begin
            @(posedge clk) #1;
            if (dut.track_sync !== dut.range_sync || dut.track_sync !== 3'((1 << count) - 1)) begin
                $display("violation: %0d cycles after the release: range_sync %b track_sync %b",
                         count, dut.range_sync, dut.track_sync);
                failures++;
            end
        end
        $display("reset: checked RANGE and TRACK through their synchronizers");
    endtask

    initial begin
        start = 1'bx;
        range = 1'bx;
        track = 1'bx;
        released = 1'b0;

        // Assert reset at time 0 after every process has started
        $display("reset: asserting reset at time 0 with unknown inputs");
        rst_n <= 1'b0;
        check_reset_values("right after reset");
        repeat (5) @(posedge clk);
        check_reset_values("during reset");

        // Release with known inputs and trim
        @(negedge clk);
        start = 1'b0;
        range = 1'b0;
        track = 1'b0;
        released = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        trim(9);

        // Reset in the middle of a second trim, between clock edges, and release
        // it with RANGE and TRACK high
        $display("reset: asserting reset during a trim");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (700) @(posedge clk);
        #23 rst_n = 1'b0;
        start = 1'bx;
        range = 1'bx;
        track = 1'bx;
        released = 1'b0;
        check_reset_values("during a trim");
        repeat (5) @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        range = 1'b1;
        track = 1'b1;
        released = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        check_synchronizers();
        trim(4);

        failures += unknown_edges;
        $display("reset: %0d clock edges with an unknown output", unknown_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
