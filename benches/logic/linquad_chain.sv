// linquad chain model for the trim benches

`timescale 1ns / 1ps

module linquad_chain #(
    parameter logic [15:0] SEED = 16'hACE1,
    parameter int WINDOW_CYCLES = 100,       // 10 us after a RANGE edge
    parameter int TRACK_WINDOW_CYCLES = 200  // 20 us, the internal reference's start-up after a TRACK edge
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              meas_req,
    input  logic [3:0]        code,
    input  logic              range,
    input  logic              track,
    output logic signed [7:0] err = 'x,
    output logic              err_valid
);

    localparam int QUEUE_DEPTH = 16;

    // err of every code in both ranges, loaded by the testbench, with IREF
    // (err_table) and with the internal reference (track_table)
    logic signed [7:0] err_table [0:1][0:15];
    logic signed [7:0] track_table [0:1][0:15];

    // Stray pulses while no request is pending: 0 for none, 1 for every cycle,
    // N for about one cycle in N
    int stray_period = 8;

    // Faults set by the testbench. Requests are numbered from 0 in the order
    // the chain sees them (see requests).
    int latency = -1;        // cycles from request to answer, -1 for 3 to 18 at random
    int drop_request = -1;   // request whose answer is never sent
    int late_request = -1;   // request answered late_cycles after it, with a wrong err
    int late_cycles = 0;
    logic deaf = 1'b0;       // requests seen while set are never answered

    logic [15:0] lfsr = SEED;
    logic signed [7:0] held = 'x;
    logic [3:0] queue_code [0:QUEUE_DEPTH-1];
    int queue_due [0:QUEUE_DEPTH-1];
    logic queue_lost [0:QUEUE_DEPTH-1];
    logic queue_late [0:QUEUE_DEPTH-1];
    logic queue_range [0:QUEUE_DEPTH-1];
    logic queue_track [0:QUEUE_DEPTH-1];
    int queue_head = 0;
    int queue_count = 0;
    int last_due = 0;
    logic lost_last = 1'b0;
    int cycle = 0;
    int requests = 0;
    int answers = 0;
    int dropped = 0;
    int overflows = 0;
    int last_range_edge = -1000000;
    int last_track_edge = -1000000;
    logic range_last;
    logic track_last;

    function automatic logic signed [7:0] wrong(input logic signed [7:0] value);
        return value > 0 ? -8'sd100 : 8'sd100;
    endfunction

    function automatic logic signed [7:0] table_err(input logic track_value, input logic range_value,
                                                    input logic [3:0] index);
        return track_value ? track_table[range_value][index] : err_table[range_value][index];
    endfunction

    function automatic logic [15:0] step_lfsr(input logic [15:0] value);
        return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
    endfunction

    function automatic logic stray_due(input logic [15:0] value, input int period, input logic in_window);
        if (in_window)
            return value[0];
        if (period <= 0)
            return 1'b0;
        return (value % period) == 0;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            queue_count = 0;
            err_valid <= 1'b0;
            err <= held;
            range_last <= range;
            track_last <= track;
        end else begin
            logic in_window;
            logic answered;
            logic signed [7:0] value;
            int due, slot;

            // Follow RANGE and TRACK at the pins
            cycle <= cycle + 1;
            range_last <= range;
            track_last <= track;
            if (range !== range_last)
                last_range_edge <= cycle;
            if (track !== track_last)
                last_track_edge <= cycle;
            in_window = cycle - last_range_edge < WINDOW_CYCLES || cycle - last_track_edge < TRACK_WINDOW_CYCLES;

            lfsr <= step_lfsr(lfsr);
            err_valid <= 1'b0;
            err <= held;
            answered = 1'b0;

            // Answer the oldest request when due, with a wrong err inside a window
            // or when RANGE or TRACK has moved since the request
            if (queue_count > 0 && cycle >= queue_due[queue_head]) begin
                if (queue_lost[queue_head]) begin
                    dropped++;
                    lost_last = 1'b1;
                end else begin
                    value = table_err(track, range, queue_code[queue_head]);
                    if (in_window || queue_late[queue_head] || queue_range[queue_head] !== range
                        || queue_track[queue_head] !== track)
                        value = wrong(value);
                    held <= value;
                    err <= value;
                    err_valid <= 1'b1;
                    answers++;
                    answered = 1'b1;
                end
                queue_head = (queue_head + 1) % QUEUE_DEPTH;
                queue_count--;
            end

            // Take a request at the code it sees, behind any still owed
            if (meas_req === 1'b1) begin
                if (queue_count == QUEUE_DEPTH)
                    overflows++;
                else begin
                    due = cycle + (latency >= 0 ? latency : 3 + lfsr[3:0]);
                    if (requests == late_request)
                        due = cycle + late_cycles;
                    if (queue_count > 0 && due <= last_due)
                        due = last_due + 1;
                    slot = (queue_head + queue_count) % QUEUE_DEPTH;
                    queue_code[slot] = code;
                    queue_due[slot] = due;
                    queue_lost[slot] = deaf || requests == drop_request;
                    queue_late[slot] = requests == late_request;
                    queue_range[slot] = range;
                    queue_track[slot] = track;
                    queue_count++;
                    last_due = due;
                end
                requests++;
                lost_last = 1'b0;
            end else if (queue_count == 0 && !answered && !lost_last && stray_due(lfsr, stray_period, in_window)) begin
                // Emit a stray pulse that would mislead a controller taking it. A
                // lost answer holds strays off until the next request, since the
                // controller still waits for it and takes the first pulse.
                err <= wrong(table_err(track, range, code));
                err_valid <= 1'b1;
            end
        end
    end

endmodule
