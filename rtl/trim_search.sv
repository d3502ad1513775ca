// The production trim search of tunrosc holds each trial code on TRIM while the
// oscillator domain makes a window of WINDOW cycles, and counts the reference cycles
// in it. A binary search from the MSB ends on the largest code that is still fast,
// then that code and the next are compared and the one nearer the target is stored.
// A timeout in either clock domain ends the search with an error and puts the stored
// result back on TRIM, even when the other clock has stopped. While track is high and
// no search runs, the stored code is measured every TRACK_INTERVAL reference cycles,
// and when it is off by more than DEAD_BAND counts its neighbour toward 10 MHz is
// measured as well and the nearer of the two is kept.

`timescale 1ns / 1ps

module trim_search #(
    parameter int WINDOW = 256,           // oscillator cycles a window
    parameter int TARGET = 4000,          // reference cycles in a window at 10 MHz
    parameter int SETTLE = 4,             // oscillator cycles between a code change and its window
    parameter int TIMEOUT = 4 * TARGET,   // reference cycles a trial may take
    parameter int IDLE_TIMEOUT = 64,      // oscillator cycles without a request during a search
    parameter int TRACK_INTERVAL = 65536, // reference cycles from one tracking window to the next
    parameter int DEAD_BAND = TARGET / 100 + 2, // counts off TARGET that tracking leaves alone
    parameter logic [4:0] RESET_CODE = 5'd16
) (
    input  logic       ref_clk,           // reference clock, 156.25 MHz
    input  logic       rst_n,             // asynchronous reset, active low
    input  logic       start,             // reference domain: start a search
    input  logic       load,              // reference domain: write code_in to the result
    input  logic [4:0] code_in,
    input  logic       track,             // reference domain: keep the stored code near 10 MHz
    input  logic       osc_clk,           // CLK of tunrosc
    output logic [4:0] trim,              // to TRIM4..TRIM0
    output logic [4:0] result,
    output logic       busy,
    output logic       done,              // a search ended (level until the next start or load)
    output logic       error              // a timeout ended the search; result restored
);

    localparam int COUNT_WIDTH = $clog2(TIMEOUT + 1);
    localparam int WINDOW_WIDTH = $clog2(WINDOW + SETTLE + 1);
    localparam int IDLE_WIDTH = $clog2(IDLE_TIMEOUT + 1);
    localparam int STEP_WIDTH = $clog2(COUNT_WIDTH + 1);
    localparam int INTERVAL_WIDTH = $clog2(TRACK_INTERVAL + 1);

    // A band under half the 2 % step limit lets a part that sits mid-step measure
    // its neighbour, and drive it on TRIM, at every interval.
    if (DEAD_BAND < TARGET / 100 + 2)
        $error("trim_search: DEAD_BAND must be at least TARGET / 100 + 2");

    typedef enum logic [2:0] {IDLE, LAUNCH, MEASURE, CHECK, PREPARE, COMPARE, CHOOSE, FINISH} state_t;
    typedef enum logic [1:0] {WAIT, SETTLING, COUNTING} phase_t;

    // reference domain
    state_t                   state;
    logic                     select;
    logic [4:0]               trial;
    logic [4:0]               code;
    logic [4:0]               bit_mask;
    logic                     last_trial;
    logic                     request;
    logic [COUNT_WIDTH-1:0]   timer;
    logic [COUNT_WIDTH-1:0]   count;
    logic [COUNT_WIDTH-1:0]   count_low;
    logic [COUNT_WIDTH-1:0]   count_high;
    logic                     have_low;
    logic [2*COUNT_WIDTH-1:0] weighted_low;
    logic [2*COUNT_WIDTH-1:0] weighted_high;
    logic [COUNT_WIDTH:0]     sum_low, sum_high;
    logic [STEP_WIDTH-1:0]    steps;
    logic                     window_meta, window_sync, window_seen;
    logic                     stall_meta, stall_seen;
    logic                     search_clear_n;
    logic [1:0]               search_sync;
    logic                     search_reset_n;
    logic                     done_flag, error_flag;
    logic                     tracking;
    logic                     open;
    logic                     band_low, band_high;
    logic [1:0]               rest;
    logic                     stride;
    logic                     start_reg, load_reg, track_reg;
    logic [4:0]               code_reg;
    logic [INTERVAL_WIDTH-1:0] interval;

    // oscillator domain
    phase_t                   phase;
    logic                     osc_clear_n;
    logic [1:0]               osc_sync;
    logic                     osc_reset_n;
    logic                     request_meta, request_sync, request_served;
    logic [WINDOW_WIDTH-1:0]  cycles;
    logic [IDLE_WIDTH-1:0]    idle_cycles;
    logic                     window;
    logic                     stall;
    logic                     ack_meta, ack_sync;

    logic fast, window_end, trial_timeout, accept_start, accept_load;
    logic at_end, track_due, track_abort;

    assign trim  = select ? trial : result;
    assign done  = done_flag | stall;
    assign error = error_flag | stall;

    assign sum_low  = {1'b0, weighted_low[2*COUNT_WIDTH-1:COUNT_WIDTH]}
                    + {1'b0, weighted_low[0] ? count_high : COUNT_WIDTH'(0)};
    assign sum_high = {1'b0, weighted_high[2*COUNT_WIDTH-1:COUNT_WIDTH]}
                    + {1'b0, weighted_high[0] ? count_low : COUNT_WIDTH'(0)};

    assign fast          = count < COUNT_WIDTH'(TARGET);
    assign window_end    = window_seen && !window_sync;
    assign trial_timeout = state == MEASURE && timer == COUNT_WIDTH'(TIMEOUT - 1);
    assign accept_load   = load_reg && !busy;
    assign accept_start  = start_reg && !load_reg && !busy && search_reset_n && !stall_seen;

    // tracking
    assign at_end      = band_low ? result == 5'd31 : result == 5'd0;
    assign track_due   = state == IDLE && track_reg && !error_flag && !stall_seen
                      && interval == INTERVAL_WIDTH'(TRACK_INTERVAL - 1);
    assign track_abort = tracking && (accept_start || accept_load || !track_reg);

    // The controls are registered before use, because they fan out to most of
    // the search and tracking state and arrive late in the reference cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_reg <= 1'b0;
            load_reg <= 1'b0;
            track_reg <= 1'b0;
            code_reg <= '0;
        end else begin
            start_reg <= start;
            load_reg <= load;
            track_reg <= track;
            code_reg <= code_in;
        end
    end

    // reset of the search registers
    // A stall seen in the oscillator domain clears the search at once, because the
    // reference clock may be the one that stopped. The release waits for two
    // reference edges.
    assign search_clear_n = rst_n && !stall;

    always_ff @(posedge ref_clk or negedge search_clear_n) begin
        if (!search_clear_n) search_sync <= 2'b00;
        else search_sync <= {search_sync[0], 1'b1};
    end
    assign search_reset_n = search_sync[1];

    // stall handshake, reference side
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            stall_meta <= 1'b0;
            stall_seen <= 1'b0;
        end else begin
            stall_meta <= stall;
            stall_seen <= stall_meta;
        end
    end

    // stored result and flags
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= RESET_CODE;
            done_flag <= 1'b0;
            error_flag <= 1'b0;
        end else if (accept_load) begin
            result <= code_reg;
            done_flag <= 1'b0;
            error_flag <= 1'b0;
        end else if (stall_seen || trial_timeout) begin
            done_flag <= 1'b1;
            error_flag <= 1'b1;
        end else begin
            if (state == FINISH) result <= trial;

            if (accept_start) begin
                done_flag <= 1'b0;
                error_flag <= 1'b0;
            end else if (state == FINISH && !tracking) begin
                done_flag <= 1'b1;
            end
        end
    end

    // search sequence
    always_ff @(posedge ref_clk or negedge search_reset_n) begin
        if (!search_reset_n) begin
            state <= IDLE;
            busy <= 1'b0;
            select <= 1'b0;
            trial <= RESET_CODE;
            code <= '0;
            bit_mask <= '0;
            last_trial <= 1'b0;
            request <= 1'b0;
            timer <= '0;
            count <= '0;
            count_low <= '0;
            count_high <= '0;
            have_low <= 1'b0;
            weighted_low <= '0;
            weighted_high <= '0;
            steps <= '0;
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_seen <= 1'b0;
            tracking <= 1'b0;
            open <= 1'b0;
            interval <= '0;
            band_low <= 1'b0;
            band_high <= 1'b0;
            rest <= '0;
            stride <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;

            // The band is judged a cycle after the window closes, from these
            // flags, because the subtraction and the decision together miss the
            // reference period at the slow corner.
            band_low <= count < COUNT_WIDTH'(TARGET - DEAD_BAND);
            band_high <= count > COUNT_WIDTH'(TARGET + DEAD_BAND);

            // The comparison's adders are given two reference cycles a step (a
            // multicycle path in the SDC), so its registers change every other cycle.
            stride <= (state == PREPARE || state == COMPARE) && !stride;

            // rest cycles of a launch, counted from its first cycle
            if (state != LAUNCH) rest <= '0;
            else if (rest != 2'd3) rest <= rest + 1'b1;

            // tracking interval, restarted by a search, a load or an abort
            if (busy || accept_load || track_abort || !track_reg || error_flag || track_due)
                interval <= '0;
            else if (state == IDLE)
                interval <= interval + 1'b1;

            // A start or load ends a tracking measurement at once and its count is
            // dropped. The oscillator domain is closed here and reopened in LAUNCH.
            if (accept_start) begin
                busy <= 1'b1;
                select <= 1'b1;
                trial <= 5'b10000;
                code <= '0;
                bit_mask <= 5'b10000;
                last_trial <= 1'b0;
                have_low <= 1'b0;
                tracking <= 1'b0;
                open <= 1'b0;
                state <= LAUNCH;
            end else if (track_abort) begin
                tracking <= 1'b0;
                select <= 1'b0;
                open <= 1'b0;
                state <= IDLE;
            end else case (state)
                IDLE: begin
                    if (track_due) begin
                        tracking <= 1'b1;
                        trial <= result;
                        state <= LAUNCH;
                    end
                end

                // The oscillator domain is held in reset for at least three reference
                // cycles, and released once the window level of any earlier window has
                // left the synchroniser.
                LAUNCH: begin
                    if (rest == 2'd3 && !window_meta && !window_sync) begin
                        open <= 1'b1;
                        // the oscillator domain leaves reset expecting a request of 1
                        request <= 1'b1;
                        timer <= '0;
                        count <= '0;
                        window_seen <= 1'b0;
                        state <= MEASURE;
                    end
                end

                MEASURE: begin
                    timer <= timer + 1'b1;
                    if (window_sync) begin
                        count <= count + 1'b1;
                        window_seen <= 1'b1;
                    end

                    if (trial_timeout) begin
                        busy <= 1'b0;
                        select <= 1'b0;
                        tracking <= 1'b0;
                        open <= 1'b0;
                        state <= IDLE;
                    end else if (window_end) begin
                        timer <= '0;
                        count <= '0;
                        window_seen <= 1'b0;

                        if (tracking) begin
                            // one window a release of the oscillator domain
                            open <= 1'b0;
                            if (select) begin
                                if (trial == code) count_low <= count;
                                else count_high <= count;
                                state <= PREPARE;
                            end else begin
                                // the neighbour's window overwrites its own slot
                                count_low <= count;
                                count_high <= count;
                                state <= CHECK;
                            end
                        end else if (last_trial) begin
                            if (trial == code) count_low <= count;
                            else count_high <= count;
                            state <= PREPARE;
                        end else begin
                            if (fast) begin
                                code <= trial;
                                count_low <= count;
                                have_low <= 1'b1;
                            end else begin
                                count_high <= count;
                            end

                            if (bit_mask != 5'b00001) begin
                                bit_mask <= bit_mask >> 1;
                                trial <= (fast ? trial : code) | (bit_mask >> 1);
                                request <= !request;
                            end else if (fast && trial == 5'd31) begin
                                // fast at every code, so there is no code above to compare
                                state <= FINISH;
                            end else if (fast) begin
                                trial <= trial + 1'b1;
                                last_trial <= 1'b1;
                                request <= !request;
                            end else if (!have_low) begin
                                // slow at code 1, so code 0 is measured as well
                                trial <= '0;
                                last_trial <= 1'b1;
                                request <= !request;
                            end else begin
                                state <= PREPARE;
                            end
                        end
                    end
                end

                CHECK: begin
                    if ((!band_low && !band_high) || at_end) begin
                        tracking <= 1'b0;
                        state <= IDLE;
                    end else begin
                        // the neighbour toward 10 MHz, driven as a trial code
                        select <= 1'b1;
                        trial <= band_low ? result + 1'b1 : result - 1'b1;
                        code <= band_low ? result : result - 1'b1;
                        state <= LAUNCH;
                    end
                end

                PREPARE: begin
                    if (stride) begin
                        weighted_low <= {{COUNT_WIDTH{1'b0}}, count_low < COUNT_WIDTH'(TARGET)
                            ? COUNT_WIDTH'(TARGET) - count_low : count_low - COUNT_WIDTH'(TARGET)};
                        weighted_high <= {{COUNT_WIDTH{1'b0}}, count_high < COUNT_WIDTH'(TARGET)
                            ? COUNT_WIDTH'(TARGET) - count_high : count_high - COUNT_WIDTH'(TARGET)};
                        steps <= STEP_WIDTH'(COUNT_WIDTH);
                        state <= COMPARE;
                    end
                end

                // Each code's relative error is its distance from the target over its own
                // count, so the distances are compared cross-multiplied by the counts. The
                // products are formed LSB first, one bit a step, to keep the adders short.
                COMPARE: begin
                    if (stride) begin
                        weighted_low <= {sum_low, weighted_low[COUNT_WIDTH-1:1]};
                        weighted_high <= {sum_high, weighted_high[COUNT_WIDTH-1:1]};
                        steps <= steps - 1'b1;
                        if (steps == 1) state <= CHOOSE;
                    end
                end

                // A tie keeps the stored code when tracking.
                CHOOSE: begin
                    if (tracking && result != code)
                        trial <= weighted_low < weighted_high ? code : code + 1'b1;
                    else
                        trial <= weighted_low <= weighted_high ? code : code + 1'b1;
                    state <= FINISH;
                end

                FINISH: begin
                    busy <= 1'b0;
                    select <= 1'b0;
                    tracking <= 1'b0;
                    open <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // reset of the oscillator domain, held while no window is wanted
    assign osc_clear_n = rst_n && open;

    always_ff @(posedge osc_clk or negedge osc_clear_n) begin
        if (!osc_clear_n) osc_sync <= 2'b00;
        else osc_sync <= {osc_sync[0], 1'b1};
    end
    assign osc_reset_n = osc_sync[1];

    // window of the oscillator domain
    always_ff @(posedge osc_clk or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_served <= 1'b0;
            phase <= WAIT;
            cycles <= '0;
            idle_cycles <= '0;
            window <= 1'b0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;

            case (phase)
                WAIT: begin
                    idle_cycles <= idle_cycles + 1'b1;
                    if (request_sync != request_served) begin
                        request_served <= request_sync;
                        idle_cycles <= '0;
                        cycles <= '0;
                        phase <= SETTLING;
                    end
                end

                SETTLING: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == WINDOW_WIDTH'(SETTLE - 1)) begin
                        cycles <= '0;
                        window <= 1'b1;
                        phase <= COUNTING;
                    end
                end

                COUNTING: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == WINDOW_WIDTH'(WINDOW - 1)) begin
                        window <= 1'b0;
                        phase <= WAIT;
                    end
                end

                default: phase <= WAIT;
            endcase
        end
    end

    // stall: an open oscillator domain with no request from the reference domain
    always_ff @(posedge osc_clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            stall <= 1'b0;
        end else begin
            ack_meta <= stall_seen;
            ack_sync <= ack_meta;
            if (ack_sync) stall <= 1'b0;
            else if (phase == WAIT && idle_cycles == IDLE_WIDTH'(IDLE_TIMEOUT - 1))
                stall <= 1'b1;
        end
    end

endmodule
