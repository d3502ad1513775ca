// tunrosc with its trim search, the oscillator's CLK buffered once to clock the search

`timescale 1ns / 1ps

module tunrosc_cal (
`ifdef USE_POWER_PINS
    inout  wire        VDD,
    inout  wire        VSS,
`endif
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       track,
    input  logic       EN,
    output logic [4:0] result,
    output logic       busy,
    output logic       done,
    output logic       error
);

    logic       osc_pin;
    logic       osc_clk;
    logic [4:0] trim;

    tunrosc oscillator (
`ifdef USE_POWER_PINS
        .VDD(VDD),
        .VSS(VSS),
`endif
        .EN(EN),
        .TRIM4(trim[4]),
        .TRIM3(trim[3]),
        .TRIM2(trim[2]),
        .TRIM1(trim[1]),
        .TRIM0(trim[0]),
        .CLK(osc_pin)
    );

    // CLK is rated for one flip-flop clock pin and a short wire, so this buffer is
    // placed against the pin and the clock tree starts at its output.
    sky130_fd_sc_hd__clkbuf_4 osc_buffer (
`ifdef USE_POWER_PINS
        .VPWR(VDD),
        .VGND(VSS),
        .VPB(VDD),
        .VNB(VSS),
`endif
        .A(osc_pin),
        .X(osc_clk)
    );

    trim_search search (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .load(load),
        .code_in(code_in),
        .track(track),
        .osc_clk(osc_clk),
        .trim(trim),
        .result(result),
        .busy(busy),
        .done(done),
        .error(error)
    );

endmodule
