// A negative die factor leaves the law no period to run at
`timescale 1ns / 1ps

module vview_no_period;

    wire clk;

    tunrosc dut (.EN(1'b1), .TRIM4(1'b0), .TRIM3(1'b0), .TRIM2(1'b0), .TRIM1(1'b0), .TRIM0(1'b0),
                 .CLK(clk));

    initial begin
        dut.die = -1.0;
        #1000 $display("end");
        $finish;
    end

endmodule
