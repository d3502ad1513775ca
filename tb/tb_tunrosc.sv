// Verilog view of tunrosc at the model bench's fit points, with stops and supply loss
`timescale 1ns / 1ps

module tb_tunrosc;

    localparam int POINTS = 13;

    logic       supply = 1'b1;
    logic       ground = 1'b0;
    wire        vdd_pin = supply;
    wire        vss_pin = ground;
    logic       enable = 1'b0;
    logic [4:0] code = 5'd0;
    wire  [2:0] clocks;

    // fit points of the model bench, as code, supply and temperature
    int  point_code [POINTS] = '{0, 16, 31, 16, 16, 16, 16, 16, 16, 16, 16, 0, 31};
    real point_vdd [POINTS] = '{1.8, 1.8, 1.8, 1.62, 1.62, 1.62, 1.8, 1.8, 1.98, 1.98, 1.98, 1.62, 1.98};
    real point_temp [POINTS] = '{27.0, 27.0, 27.0, -40.0, 27.0, 105.0, -40.0, 105.0, -40.0, 27.0, 105.0,
                                 -40.0, 105.0};

    tunrosc #(.CORNER("tt")) tt (
        .VDD(vdd_pin), .VSS(vss_pin), .EN(enable), .TRIM4(code[4]), .TRIM3(code[3]),
        .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CLK(clocks[0])
    );

    tunrosc #(.CORNER("ss_cold")) ss_cold (
        .VDD(vdd_pin), .VSS(vss_pin), .EN(enable), .TRIM4(code[4]), .TRIM3(code[3]),
        .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CLK(clocks[1])
    );

    tunrosc #(.CORNER("ff_hot")) ff_hot (
        .VDD(vdd_pin), .VSS(vss_pin), .EN(enable), .TRIM4(code[4]), .TRIM3(code[3]),
        .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]), .CLK(clocks[2])
    );

    // edges
    task automatic rising(input int which);
        wait (clocks[which] === 1'b0);
        wait (clocks[which] === 1'b1);
    endtask

    task automatic falling(input int which);
        wait (clocks[which] === 1'b1);
        wait (clocks[which] === 1'b0);
    endtask

    // CLK changes of the typical instance over a time
    task automatic count_edges(input real span_ns, output int edges);
        realtime finish;
        logic last;
        finish = $realtime + span_ns;
        last = clocks[0];
        edges = 0;
        while ($realtime < finish) begin
            #1;
            if (clocks[0] !== last) edges++;
            last = clocks[0];
        end
    endtask

    // operating point of every instance
    task automatic operate(input real volts, input real celsius);
        tt.vdd = volts;
        ss_cold.vdd = volts;
        ff_hot.vdd = volts;
        tt.temperature = celsius;
        ss_cold.temperature = celsius;
        ff_hot.temperature = celsius;
    endtask

    // The first rise after a change comes from a half period begun at the new
    // point, so both halves measured from it follow the new law.
    task automatic measure(input int which, output real high_ns, output real low_ns);
        realtime rise, fall;
        rising(which);
        rise = $realtime;
        falling(which);
        fall = $realtime;
        rising(which);
        high_ns = fall - rise;
        low_ns = $realtime - fall;
    endtask

    function automatic string corner_of(input int which);
        return which == 0 ? "tt" : which == 1 ? "ss_cold" : "ff_hot";
    endfunction

    function automatic string level(input logic value);
        return $sformatf("%b", value);
    endfunction

    task automatic show_supply();
        $display("supply vdd_pin=%s vss_pin=%s clk=%s", level(vdd_pin), level(vss_pin), level(clocks[0]));
    endtask

    initial begin
        real high, low, first;
        realtime begun, stop;
        int edges;
        logic pulse;

        // fitted sets as the view holds them
        $display("set corner=tt p0=%.9g a=%.9g b=%.9g v1=%.9g v2=%.9g t1=%.9g t2=%.9g x=%.9g cv=%.9g",
                 tt.p0, tt.a, tt.b, tt.v1, tt.v2, tt.t1, tt.t2, tt.x, tt.cv);
        $display("set corner=ss_cold p0=%.9g a=%.9g b=%.9g v1=%.9g v2=%.9g t1=%.9g t2=%.9g x=%.9g cv=%.9g",
                 ss_cold.p0, ss_cold.a, ss_cold.b, ss_cold.v1, ss_cold.v2, ss_cold.t1, ss_cold.t2,
                 ss_cold.x, ss_cold.cv);
        $display("set corner=ff_hot p0=%.9g a=%.9g b=%.9g v1=%.9g v2=%.9g t1=%.9g t2=%.9g x=%.9g cv=%.9g",
                 ff_hot.p0, ff_hot.a, ff_hot.b, ff_hot.v1, ff_hot.v2, ff_hot.t1, ff_hot.t2,
                 ff_hot.x, ff_hot.cv);

        // fit points, changed while the rings run
        #100 enable = 1'b1;
        for (int point = 0; point < POINTS; point++) begin
            code = point_code[point];
            operate(point_vdd[point], point_temp[point]);
            for (int which = 0; which < 3; which++) begin
                measure(which, high, low);
                $display("half corner=%s code=%0d vdd=%.2f temp=%.0f high_ns=%.4f low_ns=%.4f",
                         corner_of(which), code, point_vdd[point], point_temp[point], high, low);
            end
        end
        operate(1.8, 27.0);

        // a per-code table in place of the law's code terms, at two operating points
        code = 5'd9;
        tt.table_ns[9] = 90.0;
        operate(1.62, -40.0);
        measure(0, high, low);
        $display("table code=9 vdd=1.62 temp=-40 table_ns=90.0 high_ns=%.4f low_ns=%.4f", high, low);
        operate(1.8, 27.0);
        measure(0, high, low);
        $display("table code=9 vdd=1.80 temp=27 table_ns=90.0 high_ns=%.4f low_ns=%.4f", high, low);
        tt.table_ns[9] = 0.0;

        // TRIM taken at each half period, from code 0 to 31 inside a high phase
        code = 5'd0;
        rising(0);
        rising(0);
        begun = $realtime;
        #10 code = 5'd31;
        falling(0);
        high = $realtime - begun;
        begun = $realtime;
        rising(0);
        $display("trim from=0 to=31 high_ns=%.4f low_ns=%.4f", high, $realtime - begun);

        // an unknown code on TRIM as a low phase begins
        rising(0);
        code = 5'bx0000;
        falling(0);
        code = 5'd16;
        wait (clocks[0] !== 1'b0);
        pulse = clocks[0];
        wait (clocks[0] === 1'b0);
        wait (clocks[0] !== 1'b0);
        $display("trim_unknown pulse=%s next=%s", level(pulse), level(clocks[0]));

        // EN low inside a high phase
        code = 5'd16;
        rising(0);
        rising(0);
        begun = $realtime;
        #10 enable = 1'b0;
        stop = $realtime;
        falling(0);
        high = $realtime - begun;
        count_edges(2000.0, edges);
        $display("park_high code=16 stop_ns=%.4f high_ns=%.4f edges=%0d clk=%s",
                 stop - begun, high, edges, level(clocks[0]));

        // restart, then EN low inside a low phase
        enable = 1'b1;
        begun = $realtime;
        rising(0);
        first = $realtime - begun;
        begun = $realtime;
        rising(0);
        $display("restart code=16 first_rise_ns=%.4f period_ns=%.4f", first, $realtime - begun);
        falling(0);
        #10 enable = 1'b0;
        count_edges(2000.0, edges);
        $display("park_low code=16 edges=%0d clk=%s", edges, level(clocks[0]));

        // supply pins off their rails, then back
        enable = 1'b1;
        rising(0);
        #5 supply = 1'b0;
        #1 show_supply();
        supply = 1'bz;
        #1 show_supply();
        supply = 1'bx;
        #1 show_supply();
        supply = 1'b1;
        ground = 1'b1;
        #1 show_supply();
        ground = 1'bz;
        #1 show_supply();
        ground = 1'b0;
        #1 show_supply();
        begun = $realtime;
        rising(0);
        first = $realtime - begun;
        begun = $realtime;
        rising(0);
        $display("powered code=16 first_rise_ns=%.4f period_ns=%.4f", first, $realtime - begun);

        $display("end");
        $finish;
    end

endmodule
