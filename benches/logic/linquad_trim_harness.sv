// linquad trim controller with its chain model and checks

`timescale 1ns / 1ps

module linquad_trim_harness #(
    parameter int SETTLE_CYCLES = 200,
    parameter int RANGE_BLANK_CYCLES = 128,
    parameter logic [15:0] SEED = 16'hACE1,
    parameter string LABEL = "standard"
) (
    input logic clk,
    input logic rst_n
);

    localparam int WINDOW_CYCLES = 100;       // 10 us, the specification's window
    localparam int SYNC_CYCLES = 3;           // RANGE reaches the controller through two flip-flops
    localparam int MAX_REQUESTS = 6;          // 4 SAR steps and 2 neighbour measurements
    localparam int LIMIT_CYCLES = 20000;
    localparam int HOLD_CYCLES = 300;

    logic start = 1'b0;
    logic range = 1'b0;
    logic meas_req, err_valid, busy, done;
    logic signed [7:0] err;
    logic [3:0] code;

    int failures = 0;
    int cases = 0;
    int cycle = 0;
    int requests = 0;

    linquad_trim #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .RANGE_BLANK_CYCLES(RANGE_BLANK_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .range(range), .meas_req(meas_req),
        .err(err), .err_valid(err_valid), .code(code), .busy(busy), .done(done)
    );

    linquad_chain #(.SEED(SEED), .WINDOW_CYCLES(WINDOW_CYCLES)) chain (
        .clk(clk), .rst_n(rst_n), .meas_req(meas_req), .code(code), .range(range),
        .err(err), .err_valid(err_valid)
    );

    task automatic fail(input string message);
        $display("violation: %s: %s at cycle %0d", LABEL, message, cycle);
        failures++;
    endtask

    // Check the outputs and the request rules at every edge
    logic checking = 1'b0;
    logic [3:0] code_last;
    logic busy_last, meas_req_last, range_last;
    int since_code = 0;
    int since_range = 1000000;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (rst_n === 1'b0)
            checking <= 1'b1;

        if (checking) begin
            if ((^{meas_req, code, busy, done}) === 1'bx)
                fail($sformatf("unknown output meas_req %b code %b busy %b done %b", meas_req, code, busy, done));

            since_code = code !== code_last ? 0 : since_code + 1;
            since_range = range !== range_last ? 0 : since_range + 1;

            if (code !== code_last) begin
                if (busy_last === 1'b0 && busy === 1'b0)
                    fail($sformatf("code moved from %0d to %0d while idle", code_last, code));
                if ((code_last === 4'd15 && code === 4'd0) || (code_last === 4'd0 && code === 4'd15))
                    fail($sformatf("code wrapped from %0d to %0d", code_last, code));
            end

            if (busy === 1'b1 && done === 1'b1)
                fail("busy and done both high");

            if (meas_req === 1'b1) begin
                requests++;
                if (meas_req_last === 1'b1)
                    fail("meas_req high for more than one cycle");
                if (busy !== 1'b1)
                    fail("meas_req while not busy");
                if (since_code < SETTLE_CYCLES)
                    fail($sformatf("meas_req %0d cycles after a code change", since_code));
                // Allow a request made before the controller can have seen the edge
                if (since_range >= SYNC_CYCLES && since_range < WINDOW_CYCLES)
                    fail($sformatf("meas_req %0d cycles after a RANGE edge", since_range));
            end
        end

        code_last <= code;
        busy_last <= busy;
        meas_req_last <= meas_req;
        range_last <= range;
    end

    // Load err(code) = slope * (crossing - code) + offset, saturated, in both ranges
    task automatic load_line(input int range_index, input int slope, input int crossing, input int offset);
        for (int index = 0; index < 16; index++) begin
            int value = slope * (crossing - index) + offset;
            value = value > 127 ? 127 : value < -128 ? -128 : value;
            chain.err_table[range_index][index] = 8'(value);
        end
    endtask

    task automatic load_both(input int slope, input int crossing, input int offset);
        load_line(0, slope, crossing, offset);
        load_line(1, slope, crossing, offset);
    endtask

    // Find the code nearest 90 degrees over all 16 codes, the lower one on a tie
    function automatic int expected(input int range_index);
        int best = 0;
        int best_magnitude = 1000;
        for (int index = 0; index < 16; index++) begin
            int value = chain.err_table[range_index][index];
            int magnitude = value < 0 ? -value : value;
            if (magnitude < best_magnitude) begin
                best = index;
                best_magnitude = magnitude;
            end
        end
        return best;
    endfunction

    // Change RANGE and wait out the window
    task automatic set_range(input logic value);
        if (range !== value) begin
            @(negedge clk) range = value;
            repeat (RANGE_BLANK_CYCLES + 50) @(posedge clk);
        end
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        requests = 0;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done(output logic finished);
        finished = 1'b0;
        for (int count = 0; count < LIMIT_CYCLES && !finished; count++) begin
            @(posedge clk);
            finished = done === 1'b1 && busy === 1'b0;
        end
    endtask

    // Hold the result with stray pulses still arriving
    task automatic check_hold(input logic [3:0] result);
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            if (code !== result || done !== 1'b1 || busy !== 1'b0) begin
                fail($sformatf("code %0d done %b busy %b after the trim ended at code %0d", code, done, busy, result));
                break;
            end
        end
    endtask

    task automatic report(input string name, input logic finished, input int range_index, output int result);
        int wanted = expected(range_index);
        logic ok;
        string verdict;
        result = code;
        ok = finished && result == wanted && requests <= MAX_REQUESTS;
        cases++;
        if (!finished)
            fail($sformatf("%s did not finish within %0d cycles", name, LIMIT_CYCLES));
        if (requests > MAX_REQUESTS)
            fail($sformatf("%s took %0d measurements", name, requests));
        verdict = ok ? "ok" : "FAIL";
        $display("case %s: code %0d expected %0d %s", name, result, wanted, verdict);
        if (!ok)
            failures++;
        if (finished)
            check_hold(result);
    endtask

    // Trim once and compare with the nearest code
    task automatic run_case(input string name, input logic range_value, output int result);
        logic finished;
        set_range(range_value);
        pulse_start();
        wait_done(finished);
        report(name, finished, range_value, result);
    endtask

    // Start again while busy after the chain has changed
    task automatic restart_case(input string name, input int first_crossing, input int second_crossing);
        logic finished;
        int result;
        set_range(1'b0);
        load_both(8, first_crossing, 3);
        pulse_start();
        while (requests < 3)
            @(posedge clk);
        load_both(8, second_crossing, 3);
        pulse_start();
        wait_done(finished);
        report(name, finished, 0, result);
    endtask

    // Toggle RANGE after a given request or answer of a trim in range 0, with a
    // different curve in range 1, and expect the code of range 1
    task automatic range_edge_case(input string name, input int at_request, input int at_answer,
                                   input int delay_cycles);
        logic finished;
        int result;
        int first_answer;
        set_range(1'b0);
        load_line(0, 8, 3, 3);
        load_line(1, 8, 11, 3);
        pulse_start();
        first_answer = chain.answers;
        while (requests < at_request || chain.answers - first_answer < at_answer)
            @(posedge clk);
        repeat (delay_cycles) @(posedge clk);
        @(negedge clk) range = 1'b1;

        // Count the measurements of the new search only
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        wait_done(finished);
        report(name, finished, 1, result);
    endtask

    // Start inside the window of a RANGE edge made while idle
    task automatic range_then_start_case(input string name, input int gap_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        load_line(0, 8, 3, 3);
        load_line(1, 8, 11, 3);
        @(negedge clk) range = 1'b1;
        repeat (gap_cycles) @(posedge clk);
        pulse_start();
        wait_done(finished);
        report(name, finished, 1, result);
    endtask

endmodule
