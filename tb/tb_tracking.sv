// Tracking mode of the trim search on per-code frequency tables under a temperature ramp
`timescale 1ns / 1ps

module tb_tracking;

    localparam real REF_HALF_NS = 3.2;
    localparam real TARGET_MHZ = 10.0;
    localparam int TARGET = 4000;
    localparam int DEAD_BAND = TARGET / 100 + 2;
    localparam int INTERVAL = 2048;
    localparam real INTERVAL_US = INTERVAL * 2.0 * REF_HALF_NS / 1000.0;
    localparam real LIMIT_PCT = 2.0;
    localparam int TABLES = 4;
    localparam string RECORDED = "tests/cases/tracking_steps_tt.txt";

    // ramp and holds
    localparam real RAMP_C_PER_US = 0.1;
    localparam real HOLD_US = 500.0;
    localparam real HOLD_SETTLE_US = 120.0;
    localparam real STOP_WATCH_US = 150.0;
    localparam real LIMIT_MS = 60.0;

    logic       ref_clk = 1'b0;
    logic       ref_enable = 1'b1;
    logic       osc_enable = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic       track = 1'b0;
    logic [4:0] code_in = '0;
    logic       osc_clk;
    logic [4:0] trim, result;
    logic       busy, done, error;

    int    failures = 0;
    string table_name [TABLES];
    real   table_mhz [0:TABLES*32-1];
    real   largest_step_pct [TABLES];
    real   step_pct [0:30];
    int    table_now = 0;

    trim_search #(.TRACK_INTERVAL(INTERVAL)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .load(load), .code_in(code_in),
        .track(track), .osc_clk(osc_clk), .trim(trim), .result(result), .busy(busy),
        .done(done), .error(error)
    );

    tunrosc #(.CORNER("tt")) osc (
        .EN(osc_enable), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
        .TRIM0(trim[0]), .CLK(osc_clk)
    );

    always begin
        wait (ref_enable);
        #(REF_HALF_NS) ref_clk = 1'b1;
        #(REF_HALF_NS) ref_clk = 1'b0;
    end

    // reporting
    task automatic fail(input string what);
        $display("FAIL: %s: %s", table_name[table_now], what);
        failures++;
    endtask

    // tables
    task automatic read_recorded(input int index);
        int    file, code, fields;
        real   mhz;
        string line;
        bit    seen [32];

        table_name[index] = "recorded tt";
        foreach (seen[code_index]) seen[code_index] = 1'b0;
        file = $fopen(RECORDED, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", RECORDED));
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%d %f", code, mhz);
            if (fields != 2 || code < 0 || code > 31 || !(mhz > 0.0) || seen[code]) begin
                fail($sformatf("%s: line %0s is not a new code and its frequency", RECORDED, line));
                continue;
            end
            seen[code] = 1'b1;
            table_mhz[index * 32 + code] = mhz;
        end
        $fclose(file);
        foreach (seen[code_index])
            if (!seen[code_index]) fail($sformatf("%s has no code %0d", RECORDED, code_index));
    endtask

    // 10 MHz halfway (in ratio) across the step from code middle to middle + 1
    task automatic build_table(input int index, input string name, input int middle);
        real mhz [0:31];
        table_name[index] = name;
        mhz[middle] = TARGET_MHZ * $sqrt(1.0 + step_pct[middle] / 100.0);
        for (int code = middle + 1; code < 32; code++)
            mhz[code] = mhz[code - 1] / (1.0 + step_pct[code - 1] / 100.0);
        for (int code = middle - 1; code >= 0; code--)
            mhz[code] = mhz[code + 1] * (1.0 + step_pct[code] / 100.0);
        for (int code = 0; code < 32; code++)
            table_mhz[index * 32 + code] = mhz[code];
    endtask

    function automatic real mhz_at(input int code);
        return 1000.0 / osc.period_ns(code);
    endfunction

    function automatic real counts_off(input int code);
        real ratio;
        ratio = mhz_at(code) / TARGET_MHZ;
        return TARGET * (ratio > 1.0 ? ratio - 1.0 : 1.0 - ratio);
    endfunction

    task automatic use_table(input int index);
        table_now = index;
        for (int code = 0; code < 32; code++) begin
            if (!(table_mhz[index * 32 + code] > 0.0))
                $fatal(1, "table %s has no frequency at code %0d", table_name[index], code);
            osc.table_ns[code] = 1000.0 / table_mhz[index * 32 + code];
        end
        largest_step_pct[index] = 0.0;
        for (int code = 0; code < 31; code++)
            if (table_mhz[index * 32 + code] / table_mhz[index * 32 + code + 1] * 100.0 - 100.0
                > largest_step_pct[index])
                largest_step_pct[index] = table_mhz[index * 32 + code] / table_mhz[index * 32 + code + 1]
                    * 100.0 - 100.0;
    endtask

    // stimulus
    `include "search_stimulus.svh"

    task automatic search(input string label);
        int best;
        pulse_start();
        #100;
        wait_done(1000.0);
        if (!done || error || busy) begin
            fail($sformatf("%s: done=%b error=%b busy=%b after the search", label, done, error, busy));
            return;
        end
        best = 0;
        for (int code = 1; code < 32; code++)
            if (counts_off(code) < counts_off(best)) best = code;
        if (counts_off(result) - counts_off(best) >= 2.0)
            fail($sformatf("%s: search ended on code %0d (%.1f counts off), code %0d is %.1f counts off",
                           label, result, counts_off(result), best, counts_off(best)));
        $display("search %s: code %0d, %.1f counts off", label, result, counts_off(result));
    endtask

    // waits for a tracking window of the stored code (neighbour = 0) or of its neighbour
    task automatic wait_window(input bit neighbour, input real limit_us, output bit found);
        realtime deadline;
        deadline = $realtime + limit_us * 1000.0;
        found = 1'b0;
        while ($realtime < deadline) begin
            @(negedge ref_clk);
            if (dut.tracking && dut.select == neighbour && dut.window_sync) begin
                found = 1'b1;
                return;
            end
        end
        fail($sformatf("no tracking window of the %s code within %.0f us",
                       neighbour ? "neighbour" : "stored", limit_us));
    endtask

    task automatic wait_comparison(input real limit_us, output bit found);
        realtime deadline;
        deadline = $realtime + limit_us * 1000.0;
        found = 1'b0;
        while ($realtime < deadline) begin
            @(negedge ref_clk);
            if (dut.tracking && dut.state == dut.COMPARE) begin
                found = 1'b1;
                return;
            end
        end
        fail($sformatf("no comparison of tracking windows within %.0f us", limit_us));
    endtask

    // monitors
    // The hold flags mark constant temperature after the last ramp's move has settled.
    bit  hold = 1'b0;
    bit  check_windows = 1'b0;
    bit  watch_stop = 1'b0;
    int  hold_direction = 0;
    int  windows = 0;
    int  moves = 0;
    int  trials = 0;
    int  worst_off = 0;
    int  worst_window = 0;
    int  last_result = 16;
    logic [4:0] stop_trim, stop_result;
    real start_factor, previous_start_factor;

    always @(result) begin
        int direction;
        #1;
        direction = int'(result) > last_result ? 1 : -1;
        if (busy) fail($sformatf("result moved from %0d to %0d while a search runs", last_result, result));
        if (hold && !busy) begin
            if (hold_direction != 0 && direction != hold_direction)
                fail($sformatf("opposite moves at constant temperature, now %0d to %0d at %.1f C",
                               last_result, result, osc.temperature));
            hold_direction = direction;
        end
        if (watch_stop && result !== stop_result)
            fail($sformatf("result moved from %0d to %0d after a clock stopped", stop_result, result));
        if (check_windows) moves++;
        last_result = result;
    end

    always @(trim) begin
        #1;
        if (!busy && trim !== result) trials++;
        if (hold && largest_step_pct[table_now] <= LIMIT_PCT + 1e-6 && !busy && trim !== result)
            fail($sformatf("trial code %0d driven at constant temperature, stored %0d at %.1f C",
                           trim, result, osc.temperature));
        if (watch_stop && trim !== stop_trim && trim !== result)
            fail($sformatf("trim moved from %0d to %0d after a clock stopped", stop_trim, trim));
    end

    // Each window of the stored code must sit within the band, one count and the
    // drift since the previous one began. A table with steps past the limit widens
    // the band to half its largest step.
    always @(posedge ref_clk) begin
        if (dut.tracking && !dut.select && dut.window_sync && !dut.window_seen)
            start_factor = osc.operating_factor(result);
        if (check_windows && dut.tracking && !dut.select && dut.window_end) begin
            int  off;
            real band, drift, bound;
            off = dut.count > TARGET ? dut.count - TARGET : TARGET - dut.count;
            band = DEAD_BAND;
            if (TARGET * largest_step_pct[table_now] / 200.0 > band)
                band = $ceil(TARGET * largest_step_pct[table_now] / 200.0);
            drift = previous_start_factor / osc.operating_factor(result);
            drift = TARGET * (drift > 1.0 ? drift - 1.0 : 1.0 - drift);
            bound = band + 1.0 + drift;
            if (off > bound)
                fail($sformatf("window at code %0d is %0d counts off, bound %.1f, at %.1f C",
                               result, off, bound, osc.temperature));
            if (off > worst_off) worst_off = off;
            windows++;
            previous_start_factor = start_factor;
        end
    end

    // temperature
    task automatic ramp_to(input real celsius);
        real step;
        step = RAMP_C_PER_US * (celsius > osc.temperature ? 1.0 : -1.0);
        while ((celsius - osc.temperature) * step > 0.0) begin
            #1000;
            osc.temperature = (celsius - osc.temperature) * step > step * step
                ? osc.temperature + step : celsius;
        end
    endtask

    task automatic hold_here();
        #(HOLD_SETTLE_US * 1000.0);
        hold_direction = 0;
        hold = 1'b1;
        #((HOLD_US - HOLD_SETTLE_US) * 1000.0);
        hold = 1'b0;
    endtask

    // one table through the search, a hold and the ramp
    task automatic run_ramp(input int index);
        use_table(index);
        osc.temperature = 27.0;
        track = 1'b0;
        search("27 C");
        previous_start_factor = osc.operating_factor(result);
        check_windows = 1'b1;
        track = 1'b1;
        hold_here();
        ramp_to(-40.0);
        hold_here();
        ramp_to(105.0);
        hold_here();
        ramp_to(-40.0);
        hold_here();
        check_windows = 1'b0;
        track = 1'b0;
        if (error) fail("error raised while tracking");
        #(60.0 * 1000.0);
        if (trim !== result)
            fail($sformatf("trim %0d and result %0d differ after tracking", trim, result));
        $display("ramp %s: largest step %.2f %%, %0d windows, %0d moves, %0d trial codes, worst %0d counts off",
                 table_name[index], largest_step_pct[index], windows, moves, trials, worst_off);
        if (windows < 100) fail($sformatf("only %0d tracking windows in the ramp", windows));
        if (largest_step_pct[index] <= LIMIT_PCT + 1e-6 && worst_off > worst_window)
            worst_window = worst_off;
        windows = 0;
        moves = 0;
        trials = 0;
        worst_off = 0;
    endtask

    // a load during tracking lands at once and holds for an interval
    task automatic load_during(input string when, input int code);
        realtime deadline;
        load_code(code);
        #20;
        if (result !== code || trim !== code)
            fail($sformatf("load %0d %s: result=%0d trim=%0d", code, when, result, trim));
        deadline = $realtime + (INTERVAL - 8) * 2.0 * REF_HALF_NS;
        while ($realtime < deadline) begin
            #50;
            if (result !== code || trim !== code) begin
                fail($sformatf("load %0d %s: result=%0d trim=%0d within the interval after it",
                               code, when, result, trim));
                return;
            end
        end
        $display("load %0d %s: held for an interval", code, when);
    endtask

    // a clock stops and no code may change after it
    task automatic stop_clock(input string when, input bit reference, input bit error_expected);
        string clock;
        if (reference) clock = "reference";
        else clock = "oscillator";
        stop_trim = trim;
        stop_result = result;
        watch_stop = 1'b1;
        if (reference) ref_enable = 1'b0;
        else osc_enable = 1'b0;
        #(STOP_WATCH_US * 1000.0);
        watch_stop = 1'b0;
        if (error_expected && !error)
            fail($sformatf("%s clock stopped %s: no error", clock, when));
        if (trim !== stop_result || result !== stop_result)
            fail($sformatf("%s clock stopped %s: trim=%0d result=%0d, stored %0d expected",
                           clock, when, trim, result, stop_result));
        $display("%s clock stopped %s: error=%b, code %0d kept",
                 clock, when, error, result);
        ref_enable = 1'b1;
        osc_enable = 1'b1;
        #5000;
        load_code(stop_result);
        #100;
        if (error || trim !== stop_result)
            fail($sformatf("after the %s stop %s: error=%b trim=%0d",
                           clock, when, error, trim));
    endtask

    // A lost window would leave a wait below blocked for good.
    initial begin
        #(LIMIT_MS * 1e6);
        fail($sformatf("still running after %.0f ms", LIMIT_MS));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        bit found;
        int best;

        // tables: recorded, carries at the limit, every step at the limit, one step past it
        read_recorded(0);
        for (int code = 0; code < 31; code++)
            step_pct[code] = (code == 0 || code == 1 || code == 3 || code == 7 || code == 15) ? 2.0 : 1.4;
        build_table(1, "carries at 2 %", 15);
        for (int code = 0; code < 31; code++) step_pct[code] = 2.0;
        build_table(2, "every step at 2 %", 7);
        for (int code = 0; code < 31; code++) step_pct[code] = code == 15 ? 2.5 : 1.4;
        build_table(3, "one step at 2.5 %", 15);

        // reset with tracking asked and both clocks absent
        track = 1'b1;
        ref_enable = 1'b0;
        #10 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #200;
        if (trim !== 5'd16 || result !== 5'd16 || busy || done || error)
            fail($sformatf("reset with track high: trim=%0d result=%0d busy=%b done=%b error=%b",
                           trim, result, busy, done, error));
        track = 1'b0;
        ref_enable = 1'b1;
        osc_enable = 1'b1;
        #1000;

        for (int index = 0; index < TABLES; index++)
            run_ramp(index);
        $display("worst_window_counts = %0d", worst_window);

        // loads, starts, clock stops and a reset while tracking, recorded table at 27 C
        use_table(0);
        osc.temperature = 27.0;
        search("27 C, before the events");
        best = result;
        track = 1'b1;

        wait_window(1'b0, 100.0, found);
        if (found) load_during("in a window of the stored code", best + 3);
        wait_window(1'b1, 200.0, found);
        if (found) load_during("in a window of the neighbour", best + 3);
        wait_comparison(200.0, found);
        if (found) load_during("while the two windows are compared", best - 3);
        load_during("between windows", best);

        load_code(best + 2);
        wait_window(1'b0, 100.0, found);
        if (found) search("started in a window of the stored code");
        load_code(best + 2);
        wait_window(1'b1, 200.0, found);
        if (found) search("started in a window of the neighbour");

        // Between windows the oscillator domain is held in reset, so a stopped
        // reference clock raises no error there, and a stopped oscillator is
        // caught by the next window.
        for (int reference = 1; reference >= 0; reference--) begin
            load_code(best + 2);
            wait_window(1'b0, 100.0, found);
            if (found) stop_clock("in a window of the stored code", reference, 1'b1);
            load_code(best + 2);
            wait_window(1'b1, 200.0, found);
            if (found) stop_clock("in a window of the neighbour", reference, 1'b1);
            wait (!dut.open && !dut.tracking);
            stop_clock("between windows", reference, !reference);
        end

        // reset in a window
        load_code(best + 2);
        wait_window(1'b1, 200.0, found);
        rst_n = 1'b0;
        #100;
        if (trim !== 5'd16 || result !== 5'd16 || busy || done || error || dut.tracking)
            fail($sformatf("reset in a tracking window: trim=%0d result=%0d busy=%b done=%b error=%b",
                           trim, result, busy, done, error));
        rst_n = 1'b1;
        wait_window(1'b0, INTERVAL_US + 40.0, found);
        track = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
