// linquad calibration bench top for d_cosim

`timescale 1ns / 1ps

module linquad_calibration #(
    parameter int CYCLES = 16,
    parameter int SETTLE_CYCLES = 200
) (
    input  logic [12:0] inputs,
    output logic [9:0]  outputs
);

    logic clk, rst_n, start, range, source_positive;
    logic signed [7:0] measured, err;
    logic meas_req, err_valid, busy, done, clear, window, sample;
    logic [3:0] code;

    // Keep one vector each way, because d_cosim maps ports by position
    assign {clk, rst_n, start, range, source_positive, measured} = inputs;
    assign outputs = {code, meas_req, busy, done, clear, window, sample};

    linquad_trim #(.SETTLE_CYCLES(SETTLE_CYCLES)) trim (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .range(range),
        .track(1'b0),
        .meas_req(meas_req),
        .err(err),
        .err_valid(err_valid),
        .code(code),
        .busy(busy),
        .done(done)
    );

    phase_detector #(.CYCLES(CYCLES)) detector (
        .clk(clk),
        .rst_n(rst_n),
        .meas_req(meas_req),
        .source_positive(source_positive),
        .measured(measured),
        .clear(clear),
        .window(window),
        .sample(sample),
        .err(err),
        .err_valid(err_valid)
    );

    // Print the controller's events for the record, times in ns
    always @(posedge start)
        $display("calibration: start %.3f", $realtime);
    always @(range)
        $display("calibration: range %.3f %0d", $realtime, range);
    always @(posedge meas_req)
        $display("calibration: request %.3f code %0d", $realtime, code);
    always @(posedge err_valid)
        $display("calibration: answer %.3f err %0d", $realtime, err);
    always @(posedge done)
        $display("calibration: done %.3f code %0d", $realtime, code);

endmodule
