// tunrosc_cal with the Verilog view of the oscillator: one search, then tracking
`timescale 1ns / 1ps

// The kit's clock buffer passes CLK straight through here, so the top needs no
// kit Verilog.
module sky130_fd_sc_hd__clkbuf_4 (input A, output X);
    assign X = A;
endmodule

module tb_tunrosc_cal;

    localparam real REF_HALF_NS = 3.2;
    localparam real TARGET_MHZ = 10.0;
    localparam int TARGET = 4000;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic       track = 1'b0;
    logic       EN = 1'b0;
    logic [4:0] code_in = '0;
    logic [4:0] result;
    logic       busy, done, error;
    int         failures = 0;

    tunrosc_cal dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .load(load), .code_in(code_in),
        .track(track), .EN(EN), .result(result), .busy(busy), .done(done), .error(error)
    );

    always #(REF_HALF_NS) ref_clk = !ref_clk;

    `include "search_stimulus.svh"

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        failures++;
    endtask

    function automatic real counts_off(input int code);
        real ratio;
        ratio = 1000.0 / dut.oscillator.period_ns(code) / TARGET_MHZ;
        return TARGET * (ratio > 1.0 ? ratio - 1.0 : 1.0 - ratio);
    endfunction

    function automatic int nearest();
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (counts_off(code) < counts_off(best)) best = code;
        return best;
    endfunction

    // Reset is an edge, so it starts high and is pulsed.
    initial begin
        #10 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        EN = 1'b1;
        #1000;

        // a search through the top's wiring
        pulse_start();
        wait_done(1000.0);
        if (!done || error || busy)
            fail($sformatf("search: done=%b error=%b busy=%b", done, error, busy));
        else if (counts_off(result) - counts_off(nearest()) >= 2.0)
            fail($sformatf("search ended on code %0d, %.1f counts off, code %0d is %.1f",
                           result, counts_off(result), nearest(), counts_off(nearest())));
        $display("top search: code %0d, %.1f counts off", result, counts_off(result));

        // tracking back from a load two codes away
        load_code(result + 2);
        track = 1'b1;
        #3000000;
        if (error || result !== nearest())
            fail($sformatf("tracking from a load: code %0d, %0d nearest, error=%b", result, nearest(), error));
        $display("top tracking: code %0d", result);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
