// tunrosc with every pin connected, for reading its Liberty views
module liberty_top (vdd, vss, en, trim, clk);
    input vdd;
    input vss;
    input en;
    input [4:0] trim;
    output clk;

    tunrosc oscillator (.VDD(vdd), .VSS(vss), .EN(en), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]),
        .TRIM1(trim[1]), .TRIM0(trim[0]), .CLK(clk));
endmodule
