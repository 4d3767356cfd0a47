// linquad trim controller with its chain model and checks

`timescale 1ns / 1ps

module linquad_trim_harness #(
    parameter int SETTLE_CYCLES = 200,
    parameter int RANGE_BLANK_CYCLES = 128,
    parameter int TRACK_BLANK_CYCLES = 400,
    parameter int ANSWER_TIMEOUT_CYCLES = 1000,
    parameter logic [15:0] SEED = 16'hACE1,
    parameter string LABEL = "standard"
) (
    input logic clk,
    input logic rst_n
);

    localparam int WINDOW_CYCLES = 100;       // 10 us, the specification's window
    localparam int TRACK_WINDOW_CYCLES = 200; // 20 us, the internal reference's start-up
    localparam int SYNC_CYCLES = 3;           // RANGE and TRACK reach the controller through two flip-flops
    localparam int MAX_REQUESTS = 6;          // 4 SAR steps and 2 neighbour measurements
    localparam int LIMIT_CYCLES = 20000;
    localparam int HOLD_CYCLES = 300;

    logic start = 1'b0;
    logic range = 1'b0;
    logic track = 1'b0;
    logic meas_req, err_valid, busy, done;
    logic signed [7:0] err;
    logic [3:0] code;

    int failures = 0;
    int cases = 0;
    int cycle = 0;
    int requests = 0;

    linquad_trim #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .RANGE_BLANK_CYCLES(RANGE_BLANK_CYCLES),
        .TRACK_BLANK_CYCLES(TRACK_BLANK_CYCLES),
        .ANSWER_TIMEOUT_CYCLES(ANSWER_TIMEOUT_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .range(range), .track(track), .meas_req(meas_req),
        .err(err), .err_valid(err_valid), .code(code), .busy(busy), .done(done)
    );

    linquad_chain #(.SEED(SEED), .WINDOW_CYCLES(WINDOW_CYCLES), .TRACK_WINDOW_CYCLES(TRACK_WINDOW_CYCLES)) chain (
        .clk(clk), .rst_n(rst_n), .meas_req(meas_req), .code(code), .range(range), .track(track),
        .err(err), .err_valid(err_valid)
    );

    task automatic fail(input string message);
        $display("violation: %s: %s at cycle %0d", LABEL, message, cycle);
        failures++;
    endtask

    // Check the outputs and the request rules at every edge
    logic checking = 1'b0;
    logic [3:0] code_last;
    logic busy_last, meas_req_last, range_last, track_last;
    int since_code = 0;
    int since_range = 1000000;
    int since_track = 1000000;
    int since_request = 1000000;
    logic moved = 1'b1;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (rst_n === 1'b0)
            checking <= 1'b1;

        if (checking) begin
            if ((^{meas_req, code, busy, done}) === 1'bx)
                fail($sformatf("unknown output meas_req %b code %b busy %b done %b", meas_req, code, busy, done));

            since_code = code !== code_last ? 0 : since_code + 1;
            since_range = range !== range_last ? 0 : since_range + 1;
            since_track = track !== track_last ? 0 : since_track + 1;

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
                if (since_track >= SYNC_CYCLES && since_track < TRACK_WINDOW_CYCLES)
                    fail($sformatf("meas_req %0d cycles after a TRACK edge", since_track));

                // Ask again at the same code only after the timeout, the settling time
                // and the wait for the lost answer
                if (!moved && since_request <= 2 * ANSWER_TIMEOUT_CYCLES + SETTLE_CYCLES)
                    fail($sformatf("meas_req again %0d cycles after an unanswered one", since_request));
            end

            // Note whether anything but the timeout can explain the next request
            if (meas_req === 1'b1)
                moved = 1'b0;
            else if (err_valid === 1'b1 || start === 1'b1 || since_code == 0 || since_range == 0 || since_track == 0)
                moved = 1'b1;
            since_request = meas_req === 1'b1 ? 0 : since_request + 1;
        end

        code_last <= code;
        busy_last <= busy;
        meas_req_last <= meas_req;
        range_last <= range;
        track_last <= track;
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

    // Load the same kind of line for the internal reference
    task automatic load_track_line(input int range_index, input int slope, input int crossing, input int offset);
        for (int index = 0; index < 16; index++) begin
            int value = slope * (crossing - index) + offset;
            value = value > 127 ? 127 : value < -128 ? -128 : value;
            chain.track_table[range_index][index] = 8'(value);
        end
    endtask

    // Find the code nearest 90 degrees over all 16 codes, the lower one on a
    // tie, in the mode that TRACK selects now
    function automatic int expected(input int range_index);
        int best = 0;
        int best_magnitude = 1000;
        for (int index = 0; index < 16; index++) begin
            int value = chain.table_err(track, range_index, index);
            int magnitude = value < 0 ? -value : value;
            if (magnitude < best_magnitude) begin
                best = index;
                best_magnitude = magnitude;
            end
        end
        return best;
    endfunction

    // Let the answers still owed from the last case arrive, then change RANGE
    // and wait out the window
    task automatic set_range(input logic value);
        for (int count = 0; count < LIMIT_CYCLES && chain.queue_count != 0; count++)
            @(posedge clk);
        if (chain.queue_count != 0)
            fail($sformatf("%0d answers still owed before the case", chain.queue_count));
        if (range !== value) begin
            @(negedge clk) range = value;
            repeat (RANGE_BLANK_CYCLES + 50) @(posedge clk);
        end
    endtask

    // Let the owed answers arrive, then change TRACK and wait out its window
    task automatic set_track(input logic value);
        for (int count = 0; count < LIMIT_CYCLES && chain.queue_count != 0; count++)
            @(posedge clk);
        if (chain.queue_count != 0)
            fail($sformatf("%0d answers still owed before the case", chain.queue_count));
        if (track !== value) begin
            @(negedge clk) track = value;
            repeat (TRACK_BLANK_CYCLES + 50) @(posedge clk);
        end
    endtask

    // Count from the edge that takes start, since a RANGE edge after done may
    // have started a trim that makes a request just before it
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        requests = 0;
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

    task automatic report(input string name, input logic finished, input int range_index, input int allowed,
                          output int result);
        int wanted = expected(range_index);
        logic ok;
        string verdict;
        result = code;
        ok = finished && result == wanted && requests <= allowed;
        cases++;
        if (!finished)
            fail($sformatf("%s did not finish within %0d cycles", name, LIMIT_CYCLES));
        if (requests > allowed)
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
        report(name, finished, range_value, MAX_REQUESTS, result);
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
        report(name, finished, 0, MAX_REQUESTS, result);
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
        report(name, finished, 1, MAX_REQUESTS, result);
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
        report(name, finished, 1, MAX_REQUESTS, result);
    endtask

    // Restart by start or by a RANGE edge a few cycles after a given request,
    // while its answer is still owed, with every answer latency_cycles late
    task automatic owed_restart_case(input string name, input logic by_range, input int at_request,
                                     input int delay_cycles, input int latency_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        chain.latency = latency_cycles;
        pulse_start();
        while (requests < at_request)
            @(posedge clk);
        repeat (delay_cycles) @(posedge clk);
        if (chain.queue_count == 0)
            fail($sformatf("%s: no answer owed at the restart", name));
        if (by_range) begin
            @(negedge clk) range = 1'b1;
            repeat (SYNC_CYCLES) @(posedge clk);
            @(negedge clk) requests = 0;
        end else
            pulse_start();
        wait_done(finished);
        chain.latency = -1;
        report(name, finished, by_range ? 1 : 0, MAX_REQUESTS, result);
    endtask

    // Restart by start while an answer is owed, then by a RANGE edge gap_cycles
    // later, before that answer has come
    task automatic double_restart_case(input string name, input int latency_cycles, input int gap_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        chain.latency = latency_cycles;
        pulse_start();
        while (requests < 2)
            @(posedge clk);
        repeat (5) @(posedge clk);
        pulse_start();
        repeat (gap_cycles) @(posedge clk);
        if (chain.queue_count == 0)
            fail($sformatf("%s: no answer owed at the RANGE edge", name));
        @(negedge clk) range = 1'b1;
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        wait_done(finished);
        chain.latency = -1;
        report(name, finished, 1, MAX_REQUESTS, result);
    endtask

    // Lose the answer to one request of the trim, which the timeout must recover
    // with one more request
    task automatic lost_answer_case(input string name, input int lost_index);
        logic finished;
        int result;
        set_range(1'b0);
        pulse_start();
        chain.drop_request = chain.requests + lost_index;
        wait_done(finished);
        if (chain.drop_request >= chain.requests)
            fail($sformatf("%s: request %0d was never made", name, lost_index));
        chain.drop_request = -1;
        report(name, finished, 0, MAX_REQUESTS + 1, result);
    endtask

    // Answer one request after late_cycles with a wrong err, which the
    // controller must throw away once the timeout has abandoned the request
    task automatic late_answer_case(input string name, input int late_index, input int late_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        pulse_start();
        chain.late_request = chain.requests + late_index;
        chain.late_cycles = late_cycles;
        wait_done(finished);
        if (chain.late_request >= chain.requests)
            fail($sformatf("%s: request %0d was never made", name, late_index));
        chain.late_request = -1;
        report(name, finished, 0, MAX_REQUESTS + 1, result);
    endtask

    // Leave every request unanswered for dead_cycles. The controller must keep
    // busy high and ask again after every timeout, then trim once answers return.
    task automatic dead_case(input string name, input int dead_cycles);
        logic finished;
        logic held = 1'b1;
        int result;
        int retries;
        set_range(1'b0);
        chain.deaf = 1'b1;
        pulse_start();
        repeat (dead_cycles) begin
            @(posedge clk);
            held = held && busy === 1'b1 && done === 1'b0;
        end
        retries = dead_cycles / (2 * ANSWER_TIMEOUT_CYCLES + SETTLE_CYCLES + 4);
        if (!held)
            fail($sformatf("%s: busy fell or done rose with no answer", name));
        if (requests < retries)
            fail($sformatf("%s: %0d requests in %0d cycles with no answer, at least %0d expected",
                           name, requests, dead_cycles, retries));
        @(negedge clk) chain.deaf = 1'b0;
        requests = 0;
        wait_done(finished);
        report(name, finished, 0, MAX_REQUESTS, result);
    endtask

    // Trim in one range, then toggle RANGE while idle. done must fall and the
    // trim must run again to the code of the new range.
    task automatic range_after_done_case(input string name, input logic from_range);
        logic finished;
        logic fell = 1'b0;
        int result;
        set_range(from_range);
        pulse_start();
        wait_done(finished);
        report($sformatf("%s, first trim", name), finished, from_range, MAX_REQUESTS, result);
        @(negedge clk) range = !from_range;
        for (int count = 0; count < SYNC_CYCLES + 1; count++) begin
            @(posedge clk);
            fell = fell || (done === 1'b0 && busy === 1'b1);
        end
        if (!fell)
            fail($sformatf("%s: done %b busy %b after the RANGE edge", name, done, busy));
        @(negedge clk) requests = 0;
        wait_done(finished);
        report(name, finished, !from_range, MAX_REQUESTS, result);
    endtask

    // Fail unless the edge on a pin has just restarted the trim at code 8
    task automatic check_restart(input string name, input string pin);
        if (code !== 4'd8 || busy !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: code %0d busy %b done %b after the %s edge", name, code, busy, done, pin));
    endtask

    // Toggle TRACK both ways before any start. Neither edge may begin a trim.
    task automatic track_before_start_case(input string name);
        logic quiet = 1'b1;
        int first_request = chain.requests;
        string verdict;
        if (busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: a trim was started before the case", name));
        repeat (2) begin
            @(negedge clk) track = !track;
            repeat (TRACK_BLANK_CYCLES + 50) begin
                @(posedge clk);
                quiet = quiet && busy === 1'b0 && done === 1'b0 && code === 4'd0 && meas_req === 1'b0;
            end
        end
        cases++;
        verdict = quiet && chain.requests == first_request ? "ok" : "FAIL";
        $display("case %s: busy %b done %b code %0d, %0d requests %s", name, busy, done, code,
                 chain.requests - first_request, verdict);
        if (verdict != "ok")
            failures++;
    endtask

    // Load different lines for the two references in both ranges
    task automatic load_modes();
        load_line(0, 8, 3, 3);
        load_line(1, 8, 11, 3);
        load_track_line(0, 8, 6, 3);
        load_track_line(1, 8, 13, 3);
    endtask

    // Toggle TRACK after a given request or answer of a trim in range 0. The
    // trim must begin again at code 8 and end on the code of the other reference.
    task automatic track_edge_case(input string name, input logic from_track, input int at_request,
                                   input int at_answer, input int delay_cycles);
        logic finished;
        int result;
        int first_answer;
        set_range(1'b0);
        set_track(from_track);
        load_modes();
        pulse_start();
        first_answer = chain.answers;
        while (requests < at_request || chain.answers - first_answer < at_answer)
            @(posedge clk);
        repeat (delay_cycles) @(posedge clk);
        @(negedge clk) track = !from_track;

        // Count the measurements of the new search only
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        check_restart(name, "TRACK");
        wait_done(finished);
        report(name, finished, 0, MAX_REQUESTS, result);
    endtask

    // Start inside the window of a TRACK edge made while idle
    task automatic track_then_start_case(input string name, input int gap_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        set_track(1'b0);
        load_modes();
        @(negedge clk) track = 1'b1;
        repeat (gap_cycles) @(posedge clk);
        pulse_start();
        wait_done(finished);
        report(name, finished, 0, MAX_REQUESTS, result);
    endtask

    // Toggle TRACK a few cycles after a given request, while its answer is
    // still owed, with every answer latency_cycles late
    task automatic owed_track_case(input string name, input int at_request, input int delay_cycles,
                                   input int latency_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        set_track(1'b0);
        load_modes();
        chain.latency = latency_cycles;
        pulse_start();
        while (requests < at_request)
            @(posedge clk);
        repeat (delay_cycles) @(posedge clk);
        if (chain.queue_count == 0)
            fail($sformatf("%s: no answer owed at the TRACK edge", name));
        @(negedge clk) track = 1'b1;
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        wait_done(finished);
        chain.latency = -1;
        report(name, finished, 0, MAX_REQUESTS, result);
    endtask

    // Trim with one reference, then toggle TRACK while idle. done must fall and
    // the trim must run again from code 8 to the code of the other reference.
    task automatic track_after_done_case(input string name, input logic from_track, input logic range_value);
        logic finished;
        int result;
        set_range(range_value);
        set_track(from_track);
        load_modes();
        pulse_start();
        wait_done(finished);
        report($sformatf("%s, first trim", name), finished, range_value, MAX_REQUESTS, result);
        @(negedge clk) track = !from_track;
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        check_restart(name, "TRACK");
        wait_done(finished);
        report(name, finished, range_value, MAX_REQUESTS, result);
    endtask

    // Raise TRACK and RANGE gap_cycles apart, in either order, a few cycles
    // after request 2. Requests must wait for the later window, and the trim
    // must end on the code of range 1 with the internal reference.
    task automatic track_and_range_case(input string name, input logic track_first, input int gap_cycles);
        logic finished;
        int result;
        set_range(1'b0);
        set_track(1'b0);
        load_modes();
        pulse_start();
        while (requests < 2)
            @(posedge clk);
        repeat (5) @(posedge clk);
        @(negedge clk);
        if (track_first)
            track = 1'b1;
        else
            range = 1'b1;
        repeat (gap_cycles) @(negedge clk);
        if (track_first)
            range = 1'b1;
        else
            track = 1'b1;

        // Count the measurements after the second edge only
        repeat (SYNC_CYCLES) @(posedge clk);
        @(negedge clk) requests = 0;
        check_restart(name, track_first ? "RANGE" : "TRACK");
        wait_done(finished);
        report(name, finished, 1, MAX_REQUESTS, result);
    endtask

endmodule
