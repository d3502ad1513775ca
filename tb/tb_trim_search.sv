// Trim search against the Verilog view of tunrosc at each corner
`timescale 1ns / 1ps

module tb_trim_search;

    localparam real REF_HALF_NS = 3.2;
    localparam real TARGET_MHZ = 10.0;
    localparam int TARGET = 4000;
    localparam int CORNERS = 3;
    localparam int STORED = 7;

    logic       ref_clk = 1'b0;
    logic       ref_enable = 1'b0;
    logic       osc_enable = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic       track = 1'b1;
    logic [4:0] code_in = '0;
    logic       osc_clk;
    logic [4:0] trim, result;
    logic       busy, done, error;
    wire  [CORNERS-1:0] clocks;
    int         selected = 0;

    int    failures = 0;
    string corner_name [CORNERS] = '{"tt", "ss_cold", "ff_hot"};
    real   search_us = -1.0;

    // 10 MHz placed between codes, and clock stops measured from each trial's start
    real   positions [13] = '{0.1, 0.5, 0.9, 16.1, 16.47, 16.5, 16.53, 16.9, 30.1, 30.5, 30.9, 6.3, 23.7};
    real   stop_delays_us [6] = '{0.5, 4.0, 9.0, 15.0, 20.0, 24.0};
    int    loaded [3] = '{0, 31, 5};

    trim_search dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .load(load), .code_in(code_in), .track(track),
        .osc_clk(osc_clk), .trim(trim), .result(result), .busy(busy), .done(done), .error(error)
    );

    // one oscillator a corner, and only the selected one runs
    tunrosc #(.CORNER("tt")) osc_tt (
        .EN(osc_enable && selected == 0), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]),
        .TRIM1(trim[1]), .TRIM0(trim[0]), .CLK(clocks[0])
    );

    tunrosc #(.CORNER("ss_cold")) osc_ss_cold (
        .EN(osc_enable && selected == 1), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]),
        .TRIM1(trim[1]), .TRIM0(trim[0]), .CLK(clocks[1])
    );

    tunrosc #(.CORNER("ff_hot")) osc_ff_hot (
        .EN(osc_enable && selected == 2), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]),
        .TRIM1(trim[1]), .TRIM0(trim[0]), .CLK(clocks[2])
    );

    assign osc_clk = clocks[selected];

    always begin
        wait (ref_enable);
        #(REF_HALF_NS) ref_clk = 1'b1;
        #(REF_HALF_NS) ref_clk = 1'b0;
    end

    // reporting
    task automatic fail(input string what);
        $display("FAIL: %s", what);
        failures++;
    endtask

    // Icarus 13 gives 1 for $isunknown of a concatenation, so the outputs are
    // gathered into one vector first.
    task automatic check_known(input string when);
        logic [12:0] outputs;
        outputs = {trim, result, busy, done, error};
        if ($isunknown(outputs))
            fail($sformatf("%s: unknown output trim=%b result=%b busy=%b done=%b error=%b",
                           when, trim, result, busy, done, error));
    endtask

    task automatic check_reset_state(input string when);
        check_known(when);
        if (trim !== 5'd16 || result !== 5'd16 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0)
            fail($sformatf("%s: trim=%0d result=%0d busy=%b done=%b error=%b, reset state expected",
                           when, trim, result, busy, done, error));
    endtask

    // corner laws at 1.8 V and 27 C, and the selected oscillator with its die
    function automatic real law_mhz(input int corner, input int code);
        case (corner)
            0: return 1000.0 / osc_tt.law_ns(code);
            1: return 1000.0 / osc_ss_cold.law_ns(code);
            default: return 1000.0 / osc_ff_hot.law_ns(code);
        endcase
    endfunction

    function automatic real osc_mhz(input int code);
        case (selected)
            0: return 1000.0 / osc_tt.period_ns(code);
            1: return 1000.0 / osc_ss_cold.period_ns(code);
            default: return 1000.0 / osc_ff_hot.period_ns(code);
        endcase
    endfunction

    // die factor that puts 10 MHz at a fraction of the step from a code to the next
    function automatic real die_at(input int corner, input real position);
        int  code;
        real fraction;
        code = $floor(position);
        fraction = position - code;
        return (law_mhz(corner, code) * (1.0 - fraction) + law_mhz(corner, code + 1) * fraction) / TARGET_MHZ;
    endfunction

    task automatic use_die(input int corner, input real die);
        selected = corner;
        case (corner)
            0: osc_tt.die = die;
            1: osc_ss_cold.die = die;
            default: osc_ff_hot.die = die;
        endcase
    endtask

    // distance of a code from 10 MHz, in counts of the window
    function automatic real counts_off(input int code);
        return TARGET * ((osc_mhz(code) > TARGET_MHZ)
            ? osc_mhz(code) / TARGET_MHZ - 1.0 : 1.0 - osc_mhz(code) / TARGET_MHZ);
    endfunction

    // stimulus
    task automatic pulse_reset(input string when);
        rst_n = 1'b0;
        #200;
        check_reset_state(when);
        rst_n = 1'b1;
    endtask

    `include "search_stimulus.svh"

    task automatic wait_trials(input int trials, input real limit_us);
        realtime deadline;
        logic [4:0] last;
        int seen;
        deadline = $realtime + limit_us * 1000.0;
        last = trim;
        seen = 0;
        while (seen < trials && $realtime < deadline) begin
            #5;
            if (busy && trim !== last) seen++;
            last = trim;
        end
    endtask

    // one search, judged against every code of the law
    task automatic search(input string label, output real duration_us);
        realtime begun;
        int best;

        duration_us = -1.0;
        begun = $realtime;
        pulse_start();
        wait_done(1000.0);
        if (!done) begin
            fail($sformatf("%s: no done within 1 ms", label));
            return;
        end
        duration_us = ($realtime - begun) / 1000.0;
        check_known(label);
        if (error || busy || trim !== result)
            fail($sformatf("%s: error=%b busy=%b trim=%0d result=%0d after the search",
                           label, error, busy, trim, result));

        best = 0;
        for (int code = 1; code < 32; code++)
            if (counts_off(code) < counts_off(best)) best = code;
        if (counts_off(result) - counts_off(best) >= 2.0)
            fail($sformatf("%s: ended on code %0d (%.1f counts off), code %0d is %.1f counts off",
                           label, result, counts_off(result), best, counts_off(best)));
        $display("search %s: code %0d, %.1f counts off, %.1f us", label, result, counts_off(result),
                 duration_us);
    endtask

    // a clock stops in one trial and comes back after the timeout
    task automatic stop_in_trial(input bit reference, input int trial, input real delay_us);
        string clock, label;
        real duration;

        clock = reference ? "reference" : "oscillator";
        label = $sformatf("%s clock stopped in trial %0d", clock, trial);
        use_die(0, die_at(0, 15.5));
        load_code(STORED);
        pulse_start();
        wait_trials(trial - 1, 200.0);
        if (trial > 1 && !busy)
            fail($sformatf("%s: the search ended before trial %0d", label, trial));
        #(delay_us * 1000.0);
        if (reference) ref_enable = 1'b0;
        else osc_enable = 1'b0;

        // The oscillator-domain timeout needs up to a window and 64 cycles, the
        // reference-domain one a whole trial of 16000 reference cycles.
        #((reference ? 60.0 : 120.0) * 1000.0);
        check_known(label);
        if (!error || busy || trim !== STORED || result !== STORED || !done)
            fail($sformatf("%s: error=%b busy=%b done=%b trim=%0d result=%0d, stored code %0d expected",
                           label, error, busy, done, trim, result, STORED));

        ref_enable = 1'b1;
        osc_enable = 1'b1;
        #2000;
        check_known({label, ", clock back"});
        if (!error || busy || trim !== STORED)
            fail($sformatf("%s, clock back: error=%b busy=%b trim=%0d", label, error, busy, trim));
        search({label, ", next search"}, duration);
    endtask

    initial begin
        real duration;
        string label;

        // reset with both clocks absent, tracking asked throughout the reset tests
        #10 pulse_reset("reset, both clocks absent");
        #200;
        check_reset_state("after reset, both clocks absent");

        // reset with only the oscillator running
        osc_enable = 1'b1;
        #1000 pulse_reset("reset, reference clock absent");
        #2000;
        check_reset_state("after reset, reference clock absent");

        // reset with only the reference clock running, idle and in a search
        osc_enable = 1'b0;
        ref_enable = 1'b1;
        #1000 pulse_reset("reset, oscillator absent");
        #200;
        use_die(0, 1.0);
        pulse_start();
        #10000;
        if (!busy) fail("search with the oscillator absent: not busy");
        pulse_reset("reset in a search, oscillator absent");
        #200;
        check_reset_state("after reset in a search, oscillator absent");

        // load, with tracking off from here on
        track = 1'b0;
        osc_enable = 1'b1;
        foreach (loaded[index]) begin
            int code;
            code = loaded[index];
            load_code(code);
            #20;
            check_known("load");
            if (result !== code || trim !== code || busy || done || error)
                fail($sformatf("load %0d: result=%0d trim=%0d busy=%b done=%b error=%b",
                               code, result, trim, busy, done, error));
        end

        // nearest code over each corner and die
        for (int corner = 0; corner < CORNERS; corner++) begin
            use_die(corner, law_mhz(corner, 31) / TARGET_MHZ * 0.95);
            search($sformatf("%s, fast at every code", corner_name[corner]), duration);
            if (result !== 5'd31) fail($sformatf("%s, fast at every code: code %0d", corner_name[corner], result));

            use_die(corner, law_mhz(corner, 0) / TARGET_MHZ * 1.05);
            search($sformatf("%s, slow at every code", corner_name[corner]), duration);
            if (result !== 5'd0) fail($sformatf("%s, slow at every code: code %0d", corner_name[corner], result));

            foreach (positions[index]) begin
                use_die(corner, die_at(corner, positions[index]));
                label = $sformatf("%s, 10 MHz at code %.2f", corner_name[corner], positions[index]);
                search(label, duration);
                if (corner_name[corner] == "tt" && positions[index] == 16.5) search_us = duration;
            end
        end

        // load is ignored while busy
        use_die(0, die_at(0, 12.5));
        load_code(STORED);
        pulse_start();
        #5000;
        load_code(3);
        wait_done(1000.0);
        if (result === 5'd3 || !done)
            fail($sformatf("load in a search: result=%0d done=%b", result, done));

        // either clock stopped in every trial
        for (int trial = 1; trial <= 6; trial++) begin
            stop_in_trial(1'b1, trial, stop_delays_us[trial - 1]);
            stop_in_trial(1'b0, trial, stop_delays_us[trial - 1]);
        end

        // a load clears the error
        osc_enable = 1'b0;
        pulse_start();
        #120000;
        if (!error) fail("oscillator absent: no error");
        osc_enable = 1'b1;
        load_code(STORED);
        #20;
        if (error || done || trim !== STORED) fail($sformatf("load after an error: error=%b done=%b trim=%0d", error, done, trim));

        // reset in a search with both clocks, and with the reference clock stopped
        use_die(0, die_at(0, 20.5));
        pulse_start();
        #40000 pulse_reset("reset in a search");
        #100;
        search("after a reset", duration);

        pulse_start();
        #30000 ref_enable = 1'b0;
        #5000 pulse_reset("reset in a search, reference clock stopped");
        #60000;
        check_reset_state("after reset in a search, reference clock stopped");
        ref_enable = 1'b1;
        #1000;
        search("after a reset with the reference clock stopped", duration);

        if (search_us < 0.0) fail("no tt search with 10 MHz at code 16.5 to time");
        $display("search_us = %.2f", search_us);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
