// Trim search for ngspice's d_cosim, clocked by the oscillator's CLK
`timescale 1ns / 1ps

module trim_cosim (
    input  wire       osc_clk,
    output wire [7:0] status               // trim[4:0], done, error, busy
);

    // A short window keeps the whole search near 25 us of transient.
    localparam int WINDOW = 32;
    localparam int TARGET = WINDOW * 15625 / 1000;

    localparam real REF_HALF_NS = 3.2;
    localparam real RESET_NS = 50.0;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim, result;
    logic       busy, done, error;

    trim_search #(.WINDOW(WINDOW), .TARGET(TARGET)) search (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .load(1'b0), .code_in(5'd0), .track(1'b0),
        .osc_clk(osc_clk), .trim(trim), .result(result), .busy(busy), .done(done), .error(error)
    );

    assign status = {trim, done, error, busy};

    // reference clock, 156.25 MHz
    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // reset, then one search
    initial begin
        #(RESET_NS) rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
    end

endmodule
