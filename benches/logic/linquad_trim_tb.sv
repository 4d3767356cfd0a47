// linquad trim controller testbench

`timescale 1ns / 1ps

module linquad_trim_tb;

    localparam int MAX_CYCLES = 2000000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    int failures = 0;
    int stray_index = 0;
    int latencies [3] = '{250, 400, 900};
    int late_cycles [3] = '{1100, 1500, 2000};
    int track_first_gaps [3] = '{1, 50, 150};
    int range_first_gaps [3] = '{1, 50, 100};

    always #50 clk = !clk;

    // Production timing, and a short settling time that leaves the RANGE window
    // as the only wait before a request
    linquad_trim_harness #(.SETTLE_CYCLES(200), .SEED(16'hACE1)) standard (.clk(clk), .rst_n(rst_n));
    linquad_trim_harness #(.SETTLE_CYCLES(16), .SEED(16'h5A17), .LABEL("short settle")) short_settle (.clk(clk), .rst_n(rst_n));

    // Lag curves from the file, err in quarter degrees
    string corners [0:7];
    real lag [0:7][0:1][0:15];
    int corner_count = 0;
    int entries = 0;

    function automatic int stray_period(input int index);
        case (index % 3)
            0: return 8;
            1: return 1;
            default: return 3;
        endcase
    endfunction

    function automatic int corner_index(input string corner);
        for (int index = 0; index < corner_count; index++)
            if (corners[index] == corner)
                return index;
        return -1;
    endfunction

    function automatic int lag_to_err(input real lag_deg);
        real steps = (lag_deg - 90.0) / 0.25;
        int value = steps >= 0.0 ? $rtoi(steps + 0.5) : -$rtoi(-steps + 0.5);
        return value > 127 ? 127 : value < -128 ? -128 : value;
    endfunction

    task automatic read_curves(input string path);
        int file, fields, range_index, code, index;
        string line, corner;
        real value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            failures++;
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %d %d %f", corner, range_index, code, value);
            if (fields != 4 || range_index < 0 || range_index > 1 || code < 0 || code > 15) begin
                $display("error: unparsed line in %s: %s", path, line);
                failures++;
                continue;
            end
            index = corner_index(corner);
            if (index < 0 && corner_count < 8) begin
                index = corner_count++;
                corners[index] = corner;
            end
            if (index < 0) begin
                $display("error: too many corners in %s", path);
                failures++;
                continue;
            end
            lag[index][range_index][code] = value;
            entries++;
        end
        $fclose(file);
        if (corner_count != 5 || entries != 160) begin
            $display("error: %s holds %0d corners and %0d points, not 5 and 160", path, corner_count, entries);
            failures++;
        end
    endtask

    // Load one corner's curve into both controllers' chains
    task automatic load_corner(input string corner);
        int index = corner_index(corner);
        if (index < 0) begin
            $display("error: no %s curve", corner);
            failures++;
            return;
        end
        for (int range_index = 0; range_index < 2; range_index++)
            for (int code = 0; code < 16; code++) begin
                standard.chain.err_table[range_index][code] = 8'(lag_to_err(lag[index][range_index][code]));
                short_settle.chain.err_table[range_index][code] = 8'(lag_to_err(lag[index][range_index][code]));
            end
    endtask

    task automatic next_strays();
        standard.chain.stray_period = stray_period(stray_index);
        short_settle.chain.stray_period = stray_period(stray_index);
        stray_index++;
    endtask

    // Stop a bench that hangs
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        $display("error: bench still running after %0d cycles", MAX_CYCLES);
        $display("failures = %0d", failures + standard.failures + short_settle.failures + 1);
        $finish;
    end

    initial begin
        string path, name;
        int result;

        if (!$value$plusargs("curves=%s", path))
            path = "tests/cases/lag_curves.txt";

        // Reset both controllers
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Toggle TRACK before any start
        $display("logic: TRACK edges before a start");
        standard.track_before_start_case("TRACK edges before any start");
        short_settle.track_before_start_case("short settle, TRACK edges before any start");

        // Run every corner's curve in both ranges
        $display("logic: lag curves from %s", path);
        read_curves(path);
        for (int index = 0; index < corner_count; index++) begin
            for (int range_index = 0; range_index < 2; range_index++) begin
                for (int code = 0; code < 16; code++) begin
                    standard.chain.err_table[0][code] = 8'(lag_to_err(lag[index][0][code]));
                    standard.chain.err_table[1][code] = 8'(lag_to_err(lag[index][1][code]));
                end
                next_strays();
                standard.run_case($sformatf("%s range %0d", corners[index], range_index), range_index, result);
                $display("curve %s %0d code %0d", corners[index], range_index, result);
            end
        end

        // Check the ends without a wrap
        $display("logic: ends");
        next_strays();
        standard.load_both(5, 20, 3);
        standard.run_case("all positive", 1'b0, result);
        next_strays();
        standard.load_both(5, -2, -3);
        standard.run_case("all negative", 1'b0, result);
        next_strays();
        standard.load_both(127, 15, 100);
        standard.run_case("all saturated positive", 1'b0, result);
        next_strays();
        standard.load_both(127, 0, -100);
        standard.run_case("all saturated negative", 1'b0, result);

        // Cross between every pair of neighbouring codes
        $display("logic: crossings");
        for (int crossing = 0; crossing < 15; crossing++) begin
            next_strays();
            standard.load_both(8, crossing, 3);
            standard.run_case($sformatf("crossing %0d-%0d nearer %0d", crossing, crossing + 1, crossing), 1'b0, result);
            next_strays();
            standard.load_both(8, crossing, 5);
            standard.run_case($sformatf("crossing %0d-%0d nearer %0d", crossing, crossing + 1, crossing + 1), 1'b0, result);
            next_strays();
            standard.load_both(8, crossing, 4);
            standard.run_case($sformatf("crossing %0d-%0d tie", crossing, crossing + 1), 1'b0, result);
        end
        for (int crossing = 0; crossing < 16; crossing++) begin
            next_strays();
            standard.load_both(8, crossing, 0);
            standard.run_case($sformatf("zero at %0d", crossing), 1'b0, result);
        end

        // Take -128 as the larger magnitude
        next_strays();
        standard.load_both(255, 0, 127);
        standard.run_case("saturated crossing 0-1", 1'b0, result);

        // Trim again on a second start, after the end and while busy
        $display("logic: restarts");
        next_strays();
        standard.load_both(8, 3, 3);
        standard.run_case("first start", 1'b0, result);
        standard.load_both(8, 12, 3);
        standard.run_case("second start", 1'b0, result);
        next_strays();
        standard.restart_case("start while busy", 3, 12);

        // Discard err inside the window after a RANGE edge
        $display("logic: RANGE edges");
        for (int index = 0; index < 3; index++) begin
            standard.chain.stray_period = stray_period(index);
            short_settle.chain.stray_period = stray_period(index);
            standard.range_edge_case($sformatf("RANGE edge during request 2, strays every %0d", stray_period(index)), 2, 0, 1);
            standard.range_edge_case($sformatf("RANGE edge while settling, strays every %0d", stray_period(index)), 4, 0, 30);
            short_settle.range_edge_case($sformatf("short settle, RANGE edge during request 2, strays every %0d", stray_period(index)), 2, 0, 1);
            short_settle.range_edge_case($sformatf("short settle, RANGE edge while settling, strays every %0d", stray_period(index)), 3, 0, 25);
            short_settle.range_then_start_case($sformatf("short settle, start 5 cycles after RANGE edge, strays every %0d", stray_period(index)), 5);
        end

        // Land the RANGE edge just before, on and just after the next request
        standard.chain.stray_period = 8;
        short_settle.chain.stray_period = 8;
        for (int offset = -3; offset <= 3; offset++) begin
            standard.range_edge_case($sformatf("RANGE edge %0d cycles after answer 2", 200 + offset), 0, 2, 200 + offset);
            short_settle.range_edge_case($sformatf("short settle, RANGE edge %0d cycles after answer 2", 16 + offset), 0, 2, 16 + offset);
        end

        next_strays();
        short_settle.load_both(8, 9, 3);
        short_settle.run_case("short settle crossing 9-10", 1'b0, result);

        // Restart while an answer longer than the settling time is still owed
        $display("logic: restarts with an answer owed");
        load_corner("typ");
        foreach (latencies[index]) begin
            next_strays();
            standard.owed_restart_case($sformatf("typ, start 5 cycles after request 2, latency %0d", latencies[index]),
                                       1'b0, 2, 5, latencies[index]);
            next_strays();
            standard.owed_restart_case($sformatf("typ, start 5 cycles after request 5, latency %0d", latencies[index]),
                                       1'b0, 5, 5, latencies[index]);
        end
        standard.load_line(0, 8, 3, 3);
        standard.load_line(1, 8, 11, 3);
        foreach (latencies[index]) begin
            next_strays();
            standard.owed_restart_case($sformatf("RANGE edge 5 cycles after request 2, latency %0d", latencies[index]),
                                       1'b1, 2, 5, latencies[index]);
            next_strays();
            standard.owed_restart_case($sformatf("RANGE edge 5 cycles after request 4, latency %0d", latencies[index]),
                                       1'b1, 4, 5, latencies[index]);
        end
        next_strays();
        standard.double_restart_case("start, then RANGE edge 300 cycles later, latency 900", 900, 300);
        next_strays();
        short_settle.load_line(0, 8, 3, 3);
        short_settle.load_line(1, 8, 11, 3);
        short_settle.owed_restart_case("short settle, start 5 cycles after request 2, latency 60", 1'b0, 2, 5, 60);
        next_strays();
        short_settle.owed_restart_case("short settle, RANGE edge 5 cycles after request 2, latency 250", 1'b1, 2, 5, 250);

        // Recover a lost answer by the timeout, and throw away one that comes after it
        $display("logic: lost and late answers");
        load_corner("typ");
        for (int lost = 0; lost < 6; lost += 2) begin
            next_strays();
            standard.lost_answer_case($sformatf("typ, answer to request %0d lost", lost + 1), lost);
        end
        load_corner("slow");
        next_strays();
        standard.lost_answer_case("slow, answer to request 6 lost", 5);
        load_corner("typ");
        foreach (late_cycles[index]) begin
            next_strays();
            standard.late_answer_case($sformatf("typ, answer to request 2 after %0d cycles", late_cycles[index]),
                                      1, late_cycles[index]);
        end
        next_strays();
        standard.late_answer_case("typ, answer to request 5 after 1500 cycles", 4, 1500);
        next_strays();
        standard.dead_case("typ, no answer for 10000 cycles", 10000);

        // Trim again after a RANGE edge while idle
        $display("logic: RANGE edges after the trim");
        load_corner("slow");
        next_strays();
        standard.range_after_done_case("slow, RANGE 0 to 1 after done", 1'b0);
        next_strays();
        standard.range_after_done_case("slow, RANGE 1 to 0 after done", 1'b1);
        standard.load_line(0, 8, 3, 3);
        standard.load_line(1, 8, 11, 3);
        next_strays();
        standard.range_after_done_case("codes 3 and 11, RANGE 0 to 1 after done", 1'b0);
        short_settle.load_line(0, 8, 3, 3);
        short_settle.load_line(1, 8, 11, 3);
        next_strays();
        short_settle.range_after_done_case("short settle, codes 3 and 11, RANGE 1 to 0 after done", 1'b1);

        // Trim again on both edges of TRACK, with answers ignored inside its window
        $display("logic: TRACK edges");
        for (int index = 0; index < 3; index++) begin
            standard.chain.stray_period = stray_period(index);
            short_settle.chain.stray_period = stray_period(index);
            standard.track_edge_case($sformatf("TRACK rise during request 2, strays every %0d", stray_period(index)),
                                     1'b0, 2, 0, 1);
            standard.track_edge_case($sformatf("TRACK fall while settling, strays every %0d", stray_period(index)),
                                     1'b1, 4, 0, 30);
            short_settle.track_edge_case($sformatf("short settle, TRACK rise during request 2, strays every %0d",
                                                   stray_period(index)), 1'b0, 2, 0, 1);
            short_settle.track_edge_case($sformatf("short settle, TRACK fall while settling, strays every %0d",
                                                   stray_period(index)), 1'b1, 3, 0, 25);
            short_settle.track_then_start_case($sformatf("short settle, start 5 cycles after TRACK edge, strays every %0d",
                                                         stray_period(index)), 5);
        end

        // Land the TRACK edge just before, on and just after the next request
        standard.chain.stray_period = 8;
        short_settle.chain.stray_period = 8;
        for (int offset = -3; offset <= 3; offset++) begin
            standard.track_edge_case($sformatf("TRACK rise %0d cycles after answer 2", 200 + offset),
                                     1'b0, 0, 2, 200 + offset);
            short_settle.track_edge_case($sformatf("short settle, TRACK fall %0d cycles after answer 2", 16 + offset),
                                         1'b1, 0, 2, 16 + offset);
        end

        // Toggle TRACK while an answer is owed, which comes inside or after the window
        $display("logic: TRACK edges with an answer owed");
        foreach (latencies[index]) begin
            next_strays();
            standard.owed_track_case($sformatf("TRACK edge 5 cycles after request 2, latency %0d", latencies[index]),
                                     2, 5, latencies[index]);
        end
        next_strays();
        short_settle.owed_track_case("short settle, TRACK edge 5 cycles after request 2, latency 60", 2, 5, 60);
        next_strays();
        short_settle.owed_track_case("short settle, TRACK edge 5 cycles after request 2, latency 250", 2, 5, 250);

        // Trim again after a TRACK edge while idle
        $display("logic: TRACK edges after the trim");
        next_strays();
        standard.track_after_done_case("range 0, TRACK 0 to 1 after done", 1'b0, 1'b0);
        next_strays();
        standard.track_after_done_case("range 1, TRACK 1 to 0 after done", 1'b1, 1'b1);
        next_strays();
        short_settle.track_after_done_case("short settle, range 1, TRACK 0 to 1 after done", 1'b0, 1'b1);
        next_strays();
        short_settle.track_after_done_case("short settle, range 0, TRACK 1 to 0 after done", 1'b1, 1'b0);

        // Honour both windows when TRACK and RANGE move close together
        $display("logic: TRACK and RANGE edges together");
        next_strays();
        standard.track_and_range_case("TRACK and RANGE on the same cycle", 1'b1, 0);
        next_strays();
        short_settle.track_and_range_case("short settle, TRACK and RANGE on the same cycle", 1'b1, 0);
        foreach (track_first_gaps[index]) begin
            next_strays();
            standard.track_and_range_case($sformatf("TRACK, then RANGE %0d cycles later", track_first_gaps[index]),
                                          1'b1, track_first_gaps[index]);
            next_strays();
            short_settle.track_and_range_case($sformatf("short settle, TRACK, then RANGE %0d cycles later",
                                                        track_first_gaps[index]), 1'b1, track_first_gaps[index]);
        end
        foreach (range_first_gaps[index]) begin
            next_strays();
            standard.track_and_range_case($sformatf("RANGE, then TRACK %0d cycles later", range_first_gaps[index]),
                                          1'b0, range_first_gaps[index]);
            next_strays();
            short_settle.track_and_range_case($sformatf("short settle, RANGE, then TRACK %0d cycles later",
                                                        range_first_gaps[index]), 1'b0, range_first_gaps[index]);
        end

        failures += standard.failures + short_settle.failures;
        $display("logic: %0d cases", standard.cases + short_settle.cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
