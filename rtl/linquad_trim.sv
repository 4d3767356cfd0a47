// linquad trim controller

module linquad_trim #(
    parameter int SETTLE_CYCLES = 200,          // 20 us at 10 MHz
    parameter int RANGE_BLANK_CYCLES = 128,     // 12.8 us at 10 MHz
    parameter int TRACK_BLANK_CYCLES = 400,     // 40 us at 10 MHz, twice the reference's start-up
    parameter int ANSWER_TIMEOUT_CYCLES = 1000  // 100 us, over twice a 20-cycle average at 500 kHz
) (
    // start, err and err_valid come from the chip's sequencer and demodulator in
    // the clk domain, and rst_n is released synchronously by the chip's reset
    // synchronizer, so none of them has a synchronizer here. RANGE and TRACK
    // are pins.
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              range,
    input  logic              track,
    output logic              meas_req,
    input  logic signed [7:0] err,
    input  logic              err_valid,
    output logic [3:0]        code,
    output logic              busy,
    output logic              done
);

    localparam int TIMER_CYCLES = SETTLE_CYCLES > ANSWER_TIMEOUT_CYCLES ? SETTLE_CYCLES : ANSWER_TIMEOUT_CYCLES;
    localparam int TIMER_WIDTH = $clog2(TIMER_CYCLES + 1);
    localparam int BLANK_CYCLES = RANGE_BLANK_CYCLES > TRACK_BLANK_CYCLES ? RANGE_BLANK_CYCLES : TRACK_BLANK_CYCLES;
    localparam int BLANK_WIDTH = $clog2(BLANK_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, WAIT, DRAIN} state_t;
    typedef enum logic [1:0] {SAR, LOWER, UPPER} step_t;

    state_t state;
    step_t step;
    logic [1:0] bit_index;
    logic [TIMER_WIDTH-1:0] timer;
    logic [BLANK_WIDTH-1:0] blank_count, blank_next;
    logic [7:0] lower_magnitude;
    logic [2:0] range_sync;
    logic [2:0] track_sync;
    logic start_last;
    logic stale;

    // Decode edges and the measurement
    logic start_edge, range_edge, track_edge, restart, blanking, answer, accept, timed_out, abandon, err_positive;
    logic [7:0] err_magnitude;
    logic [3:0] sar_code;

    assign start_edge = start && !start_last;
    assign range_edge = range_sync[2] ^ range_sync[1];
    assign track_edge = track_sync[2] ^ track_sync[1];
    assign blanking = blank_count != 0;
    assign err_positive = !err[7] && err != 0;
    assign err_magnitude = err[7] ? 8'(-err) : 8'(err);

    // Trim again on start, and on a RANGE or TRACK edge once a trim has been
    // started, because the two ranges and the two references can trim to
    // different codes
    assign restart = start_edge || ((range_edge || track_edge) && (busy || done));

    // A pulse seen while meas_req is still high was sent before the chain saw
    // the request, so it answers nothing
    assign answer = err_valid && !meas_req;

    // The demodulator answers every request once and in order, with no bound on
    // its latency. A request left in WAIT by a restart or the timeout still owes
    // its answer (stale). No new request goes out until that answer has come and
    // been thrown away, or until it is counted as lost one timeout after the
    // settling time, so the first answer in WAIT is always the request's own.
    assign accept = state == WAIT && answer;
    assign timed_out = state == WAIT && timer == 0 && !answer;
    assign abandon = (state == WAIT && restart && !answer) || timed_out;

    // Keep or clear the bit under test, then set the next one
    always_comb begin
        sar_code = code;
        if (!err_positive)
            sar_code[bit_index] = 1'b0;
        if (bit_index != 0)
            sar_code[bit_index - 1] = 1'b1;
    end

    // Synchronize RANGE and TRACK and delay start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_sync <= '0;
            track_sync <= '0;
            start_last <= 1'b0;
        end else begin
            range_sync <= {range_sync[1:0], range};
            track_sync <= {track_sync[1:0], track};
            start_last <= start;
        end
    end

    // Open the blanking window on a RANGE or TRACK edge. An edge only ever
    // lengthens the window, so it ends when the later of the two has run out.
    always_comb begin
        blank_next = blanking ? blank_count - 1'b1 : '0;
        if (range_edge && blank_next < BLANK_WIDTH'(RANGE_BLANK_CYCLES))
            blank_next = BLANK_WIDTH'(RANGE_BLANK_CYCLES);
        if (track_edge && blank_next < BLANK_WIDTH'(TRACK_BLANK_CYCLES))
            blank_next = BLANK_WIDTH'(TRACK_BLANK_CYCLES);
    end

    // Count the window down. It starts two cycles after the pin edge, behind
    // the synchronizer, and still covers 10 us after a RANGE edge and 40 us
    // after a TRACK edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            blank_count <= '0;
        else
            blank_count <= blank_next;
    end

    // Note an answer owed to an abandoned request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stale <= 1'b0;
        else if (abandon)
            stale <= 1'b1;
        else if (answer || (state == DRAIN && timer == 0))
            stale <= 1'b0;
    end

    // Run the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= SAR;
            bit_index <= 2'd3;
            timer <= '0;
            lower_magnitude <= '0;
            code <= 4'd0;
            meas_req <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            meas_req <= 1'b0;

            if (restart) begin
                state <= SETTLE;
                step <= SAR;
                bit_index <= 2'd3;
                timer <= TIMER_WIDTH'(SETTLE_CYCLES);
                code <= 4'd8;
                busy <= 1'b1;
                done <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // Wait for the chain to settle, then request one measurement
                    SETTLE: begin
                        if (timer != 0)
                            timer <= timer - 1'b1;
                        else if (stale) begin
                            timer <= TIMER_WIDTH'(ANSWER_TIMEOUT_CYCLES);
                            state <= DRAIN;
                        end else if (!blanking) begin
                            meas_req <= 1'b1;
                            timer <= TIMER_WIDTH'(ANSWER_TIMEOUT_CYCLES);
                            state <= WAIT;
                        end
                    end

                    // Hold the request until the owed answer has come or is lost
                    DRAIN: begin
                        if (answer || timer == 0) begin
                            timer <= '0;
                            state <= SETTLE;
                        end else
                            timer <= timer - 1'b1;
                    end

                    WAIT: begin
                        // Ask again at the same code when no answer comes in time.
                        // busy stays high, so a dead demodulator shows as a trim
                        // that never ends.
                        if (timed_out) begin
                            state <= SETTLE;
                            timer <= TIMER_WIDTH'(SETTLE_CYCLES);
                        end else if (!accept)
                            timer <= timer - 1'b1;
                        else begin
                            state <= SETTLE;
                            timer <= TIMER_WIDTH'(SETTLE_CYCLES);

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
