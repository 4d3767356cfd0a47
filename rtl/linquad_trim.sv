// linquad trim controller

module linquad_trim #(
    parameter int SETTLE_CYCLES = 200,      // 20 us at 10 MHz
    parameter int RANGE_BLANK_CYCLES = 128  // 12.8 us at 10 MHz
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              range,
    output logic              meas_req,
    input  logic signed [7:0] err,
    input  logic              err_valid,
    output logic [3:0]        code,
    output logic              busy,
    output logic              done
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int BLANK_WIDTH = $clog2(RANGE_BLANK_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, WAIT} state_t;
    typedef enum logic [1:0] {SAR, LOWER, UPPER} step_t;

    state_t state;
    step_t step;
    logic [1:0] bit_index;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [BLANK_WIDTH-1:0] blank_count;
    logic [7:0] lower_magnitude;
    logic [2:0] range_sync;
    logic start_last;

    // Decode edges and the measurement
    logic start_edge, range_edge, blanking, accept, err_positive;
    logic [7:0] err_magnitude;
    logic [3:0] sar_code;

    assign start_edge = start && !start_last;
    assign range_edge = range_sync[2] ^ range_sync[1];
    assign blanking = blank_count != 0;
    assign err_positive = !err[7] && err != 0;
    assign err_magnitude = err[7] ? 8'(-err) : 8'(err);

    // Take err only on the first answer to the request. A pulse seen while
    // meas_req is still high was sent before the chain saw the request.
    assign accept = state == WAIT && err_valid && !meas_req;

    // Keep or clear the bit under test, then set the next one
    always_comb begin
        sar_code = code;
        if (!err_positive)
            sar_code[bit_index] = 1'b0;
        if (bit_index != 0)
            sar_code[bit_index - 1] = 1'b1;
    end

    // Synchronize RANGE and delay start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_sync <= '0;
            start_last <= 1'b0;
        end else begin
            range_sync <= {range_sync[1:0], range};
            start_last <= start;
        end
    end

    // Count the blanking window after a RANGE edge. It starts two cycles after
    // the pin edge, behind the synchronizer, and still lasts over 10 us.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            blank_count <= '0;
        else if (range_edge)
            blank_count <= BLANK_WIDTH'(RANGE_BLANK_CYCLES);
        else if (blanking)
            blank_count <= blank_count - 1'b1;
    end

    // Run the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= SAR;
            bit_index <= 2'd3;
            settle_count <= '0;
            lower_magnitude <= '0;
            code <= 4'd0;
            meas_req <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            meas_req <= 1'b0;

            // Restart on start, and on a RANGE edge during the search because
            // the earlier decisions were taken in the other range
            if (start_edge || (range_edge && busy)) begin
                state <= SETTLE;
                step <= SAR;
                bit_index <= 2'd3;
                settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES);
                code <= 4'd8;
                busy <= 1'b1;
                done <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // Wait for the chain to settle, then request one measurement
                    SETTLE: begin
                        if (settle_count != 0)
                            settle_count <= settle_count - 1'b1;
                        else if (!blanking) begin
                            meas_req <= 1'b1;
                            state <= WAIT;
                        end
                    end

                    WAIT: begin
                        if (accept) begin
                            state <= SETTLE;
                            settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES);

                            case (step)
                                // Decide one bit, MSB first
                                SAR: begin
                                    code <= sar_code;
                                    if (bit_index != 0)
                                        bit_index <= bit_index - 1'b1;
                                    else
                                        step <= LOWER;
                                end

                                // Go on to the upper neighbour while the lower code
                                // still lags. Code 15 stops here, since 16 wraps to 0.
                                LOWER: begin
                                    if (err_positive && code != 4'd15) begin
                                        lower_magnitude <= err_magnitude;
                                        code <= code + 1'b1;
                                        step <= UPPER;
                                    end else begin
                                        state <= IDLE;
                                        busy <= 1'b0;
                                        done <= 1'b1;
                                    end
                                end

                                // Keep the nearer code, the lower one on a tie
                                default: begin
                                    if (err_magnitude >= lower_magnitude)
                                        code <= code - 1'b1;
                                    state <= IDLE;
                                    busy <= 1'b0;
                                    done <= 1'b1;
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
