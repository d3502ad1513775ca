// Reference-domain stimulus of the trim search, shared by its testbenches
// The search registers its controls, so each task returns one edge after the
// pulse, when the pulse has taken effect.

task automatic pulse_start();
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    @(negedge ref_clk);
endtask

task automatic load_code(input int code);
    code_in = code;
    @(negedge ref_clk) load = 1'b1;
    @(negedge ref_clk) load = 1'b0;
    @(negedge ref_clk);
endtask

task automatic wait_done(input real limit_us);
    realtime deadline;
    deadline = $realtime + limit_us * 1000.0;
    while (!done && $realtime < deadline) #20;
endtask
