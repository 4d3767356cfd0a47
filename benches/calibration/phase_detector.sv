// linquad calibration phase detector

`timescale 1ns / 1ps

module phase_detector #(
    parameter int CYCLES = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              meas_req,
    input  logic              source_positive,
    input  logic signed [7:0] measured,
    output logic              clear,
    output logic              window,
    output logic              sample,
    output logic signed [7:0] err,
    output logic              err_valid
);

    localparam int CLEAR_CYCLES = 2;
    localparam int HOLD_CYCLES = 3;

    typedef enum logic [2:0] {IDLE, CLEAR, ARM, HOLD, ANSWER} state_t;

    state_t state;
    int count;
    int edges;
    logic armed;

    assign armed = state == ARM;

    // Open the window on a rising edge of the source and close it CYCLES edges
    // later. The edges come from the analog comparator, not the clock, so the
    // window spans whole source cycles.
    always @(posedge source_positive or posedge clear) begin
        if (clear) begin
            window <= 1'b0;
            edges <= 0;
        end else if (armed && edges <= CYCLES) begin
            window <= edges < CYCLES;
            edges <= edges + 1;
        end
    end

    // Clear the sums on every request, wait for the window, then answer once
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= 0;
            clear <= 1'b1;
            sample <= 1'b0;
            err <= '0;
            err_valid <= 1'b0;
        end else begin
            err_valid <= 1'b0;

            if (meas_req) begin
                state <= CLEAR;
                count <= CLEAR_CYCLES;
                clear <= 1'b1;
                sample <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    CLEAR: begin
                        if (count > 1) begin
                            count <= count - 1;
                        end else begin
                            clear <= 1'b0;
                            state <= ARM;
                        end
                    end

                    ARM: begin
                        if (edges > CYCLES) begin
                            sample <= 1'b1;
                            count <= HOLD_CYCLES;
                            state <= HOLD;
                        end
                    end

                    HOLD: begin
                        if (count > 1)
                            count <= count - 1;
                        else
                            state <= ANSWER;
                    end

                    default: begin
                        err <= measured;
                        err_valid <= 1'b1;
                        state <= IDLE;
                    end
                endcase
            end
        end
    end

endmodule
