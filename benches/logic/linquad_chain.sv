// linquad chain model for the trim benches

`timescale 1ns / 1ps

module linquad_chain #(
    parameter logic [15:0] SEED = 16'hACE1,
    parameter int WINDOW_CYCLES = 100  // 10 us after a RANGE edge
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              meas_req,
    input  logic [3:0]        code,
    input  logic              range,
    output logic signed [7:0] err = 'x,
    output logic              err_valid
);

    // err of every code in both ranges, loaded by the testbench
    logic signed [7:0] err_table [0:1][0:15];

    // Stray pulses while no request is pending: 0 for none, 1 for every cycle,
    // N for about one cycle in N
    int stray_period = 8;

    logic [15:0] lfsr = SEED;
    logic signed [7:0] held = 'x;
    logic pending = 1'b0;
    logic [3:0] request_code;
    int countdown;
    int cycle = 0;
    int answers = 0;
    int last_range_edge = -1000000;
    logic range_last;

    function automatic logic signed [7:0] wrong(input logic signed [7:0] value);
        return value > 0 ? -8'sd100 : 8'sd100;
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
            pending <= 1'b0;
            err_valid <= 1'b0;
            err <= held;
            range_last <= range;
        end else begin
            logic in_window;
            logic signed [7:0] value;

            // Track RANGE at the pin
            cycle <= cycle + 1;
            range_last <= range;
            if (range !== range_last)
                last_range_edge <= cycle;
            in_window = cycle - last_range_edge < WINDOW_CYCLES;

            lfsr <= step_lfsr(lfsr);
            err_valid <= 1'b0;
            err <= held;

            if (pending) begin
                // Answer late, with a wrong err inside the window
                if (countdown == 0) begin
                    value = err_table[range][request_code];
                    if (in_window)
                        value = wrong(value);
                    held <= value;
                    err <= value;
                    err_valid <= 1'b1;
                    pending <= 1'b0;
                    answers <= answers + 1;
                end else
                    countdown <= countdown - 1;
            end else if (meas_req === 1'b1) begin
                // Take the request at the code it sees, with a varied delay
                pending <= 1'b1;
                request_code <= code;
                countdown <= 2 + lfsr[3:0];
            end else if (stray_due(lfsr, stray_period, in_window)) begin
                // Emit a stray pulse that would mislead a controller taking it
                err <= wrong(err_table[range][code]);
                err_valid <= 1'b1;
            end
        end
    end

endmodule
