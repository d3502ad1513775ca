// Behavioural view of tunrosc, with the period law of the Verilog-A model and a
// fitted set for each corner. Each half period of CLK is taken from the law at the
// code on TRIM and the present vdd and temperature, which a testbench may change
// while it runs. EN low finishes the high phase in progress and parks CLK low, as
// the enable latch does, and a supply pin off its rail makes CLK unknown.

`timescale 1ns / 1ps

module tunrosc #(
    parameter CORNER = "tt"               // fitted set: tt, ss_cold or ff_hot
) (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  EN,
    input  TRIM4,
    input  TRIM3,
    input  TRIM2,
    input  TRIM1,
    input  TRIM0,
    output reg CLK
);

    if (CORNER != "tt" && CORNER != "ss_cold" && CORNER != "ff_hot")
        $error("tunrosc: CORNER must be tt, ss_cold or ff_hot");

    // operating point, free for a testbench to change while it runs
    real vdd = 1.8;                       // V
    real temperature = 27.0;              // C
    real die = 1.0;                       // period factor
    // Per-code periods at 1.8 V and 27 C in ns. A code with a positive entry
    // takes it in place of the law's code terms, and keeps the law's supply and
    // temperature factor.
    real table_ns [0:31];

    // period law
    real p0, a, b, v1, v2, t1, t2, x, cv;
    reg  known;

    function automatic real operating_factor(input integer code);
        real dv, dt;
        begin
            dv = vdd - 1.8;
            dt = temperature - 27.0;
            operating_factor = (1.0 + v1 * dv + v2 * dv * dv + t1 * dt + t2 * dt * dt + x * dv * dt)
                * (1.0 + cv * code * dv);
        end
    endfunction

    function automatic real law_ns(input integer code);
        law_ns = p0 * (1.0 + a * code + b * code * code) * operating_factor(code);
    endfunction

    function automatic real period_ns(input integer code);
        if (table_ns[code] > 0.0)
            period_ns = table_ns[code] * operating_factor(code) * die;
        else
            period_ns = law_ns(code) * die;
    endfunction

    function automatic real half_ns(input integer code);
        begin
            half_ns = period_ns(code) / 2.0;
            if (!(half_ns > 0.0))
                $fatal(1, "tunrosc %m: no positive period at code %0d, %.3f V, %.1f C, die %.3f",
                       code, vdd, temperature, die);
        end
    endfunction

`ifdef USE_POWER_PINS
    wire powered = VDD === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
`endif

    wire [4:0] trim = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

    // The sets are loaded before the ring starts, so a half period is never taken
    // from an empty law at time zero.
    initial begin
        for (int code = 0; code < 32; code++)
            table_ns[code] = 0.0;

        // fitted sets, p0 in ns
        // Every set is from the model bench on the extracted layout in the full
        // sign-off run of revision 83f4f6e; tt is also the Verilog-A model's
        // default set, and the datasheet's table lists all three.
        case (CORNER)
            "tt": begin
                p0 = 85.863;  a = 0.01402;  b = -2.2345e-05;
                v1 = -0.10663;  v2 = 0.54814;  t1 = 0.00044947;  t2 = 3.4921e-06;
                x = 0.0019952;  cv = 0.0038096;
            end
            "ss_cold": begin
                p0 = 98.566;  a = 0.013674;  b = -3.2945e-05;
                v1 = -0.18406;  v2 = 0.64449;  t1 = 0.00036276;  t2 = 3.7971e-06;
                x = 0.0023847;  cv = 0.0043099;
            end
            "ff_hot": begin
                p0 = 73.823;  a = 0.014235;  b = -1.769e-05;
                v1 = -0.044511;  v2 = 0.44501;  t1 = 0.00052645;  t2 = 3.0665e-06;
                x = 0.0015761;  cv = 0.0034009;
            end
        endcase

        // ring
        forever begin : ring
            wait (powered);
            CLK = 1'b0;
            wait (EN === 1'b1);
            // An unknown TRIM bit would read as 0, so the pulse after such a low
            // phase is made X to show it.
            begin : low_phase
                known = ^trim !== 1'bx;
                #(half_ns(trim)) CLK = known ? 1'b1 : 1'bx;
            end
            if (CLK !== 1'b0)
                #(half_ns(trim)) CLK = 1'b0;
        end
    end

    // A stop in the low phase parks at once, and a stop in the high phase lets the
    // delay above run out.
    always @(negedge EN)
        disable ring.low_phase;

    always @(powered)
        if (!powered) begin
            CLK = 1'bx;
            disable ring;
        end

endmodule
