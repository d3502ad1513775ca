// Behavioural tunrosc at 1.8 V and 27 C
`timescale 1ns / 1ps

module osc_model (
    input  logic       enable,
    input  logic [4:0] trim,
    output logic       clk
);

    real p0_ns = 100.0;
    real slope = 0.0;
    real bow = 0.0;
    real die = 1.0;

    function automatic real period_ns(input int code);
        return p0_ns * (1.0 + slope * code + bow * code * code) * die;
    endfunction

    function automatic real frequency_mhz(input int code);
        return 1000.0 / period_ns(code);
    endfunction

    task automatic configure(input real p0_value, input real slope_value, input real bow_value,
                             input real die_value);
        p0_ns = p0_value;
        slope = slope_value;
        bow = bow_value;
        die = die_value;
    endtask

    // Each half period is taken from the code on TRIM as it starts, and a stop
    // finishes the cycle in progress, so CLK parks low.
    initial clk = 1'b0;

    always begin
        wait (enable);
        #(period_ns(trim) / 2.0) clk = 1'b1;
        #(period_ns(trim) / 2.0) clk = 1'b0;
    end

endmodule
