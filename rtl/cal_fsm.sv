`timescale 1ns/1ps
// Power-up offset calibration of gwaro-slicer: a search on the trim DAC, a gated clock, then THR added.

module cal_fsm #(
    parameter int unsigned CODE_BITS = 6,  // trim word
    parameter int unsigned THR_SHIFT = 0   // THR's left shift into the code: one step about 0.07 mV
) (
    input  logic                 clk,       // 1 MHz calibration clock
    input  logic                 rst_n,     // chip power-on reset, active low, asynchronous assert
    input  logic                 en,        // low: held in START, done low, clock stopped
    input  logic                 cmp,       // comparator OUT, asynchronous to clk (2-flop synchroniser)
    input  logic                 trim_ovr,  // test mode: the trim word from trim_in
    input  logic [CODE_BITS-1:0] trim_in,
    input  logic [3:0]           thr,       // decision level in trim steps above the calibrated zero
    output logic                 cal_short, // 1 = input short on (START, RELEASE, SEARCH)
    output logic                 cal_reset, // 1 = Cf reset on (START)
    output logic                 ota_hold,  // 1 = OTA hold on (START, first 2 cycles of RELEASE)
    output logic [CODE_BITS-1:0] trim,      // trim word to the DAC
    output logic                 done,      // calibration finished, trim held
    output logic                 thr_sat    // code plus THR held at the top code (DONE only)
);

    // DURATIONS IN CYCLES
    localparam int unsigned N_START   = 48;
    localparam int unsigned N_RELEASE = 8;
    localparam int unsigned N_HOLD    = 2;   // ota_hold falls this many cycles into RELEASE (R5)
    localparam int unsigned N_SETTLE  = 10;  // per bit, comparator synchroniser inside (R14)
    localparam int unsigned N_TAIL    = 2;

    typedef enum logic [2:0] {
        S_START   = 3'd0,
        S_RELEASE = 3'd1,
        S_SEARCH  = 3'd2,
        S_TAIL    = 3'd3,
        S_DONE    = 3'd4
    } state_t;

    // RESET SYNCHRONISER
    // On the free CLK, not the gated one, so that EN raised after DONE is still seen.
    logic arst_n;
    logic rsync1, rsync2;
    assign arst_n = rst_n & en;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            rsync1 <= 1'b0;
            rsync2 <= 1'b0;
        end else begin
            rsync1 <= 1'b1;
            rsync2 <= rsync1;
        end
    end

    logic rst_sync_n;  // asserts with arst_n, releases on a CLK edge
    assign rst_sync_n = rsync2;

    // CLOCK GATE
    // The latch holds 0 through the release edge, so the first gated edge is the one after it.
    logic done_q;
    logic gate_en_l;
    logic gclk;

    always_latch begin
        if (!clk) gate_en_l = rst_sync_n & ~done_q;
    end

    assign gclk = clk & gate_en_l;

    // COMPARATOR SYNCHRONISER
    // Its 2 cycles count inside each SETTLE window of 10: a trial code has 8 cycles to settle.
    logic csync1, csync2;

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            csync1 <= 1'b0;
            csync2 <= 1'b0;
        end else begin
            csync1 <= cmp;
            csync2 <= csync1;
        end
    end

    // SEQUENCER
    // The controls are registered on the edge that enters each phase, so they leave flops directly.
    localparam int unsigned BITP_BITS = $clog2(CODE_BITS);
    localparam logic [BITP_BITS-1:0] BITP_TOP = BITP_BITS'(CODE_BITS - 1);

    state_t               state;
    logic [5:0]           cnt;     // cycle within the phase (largest: 47 in START)
    logic [BITP_BITS-1:0] bitp;    // bit under trial in SEARCH, top bit first
    logic [CODE_BITS-1:0] trim_q;  // the trial code, then the result
    logic                 cal_short_q, cal_reset_q, ota_hold_q;

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state       <= S_START;
            cnt         <= '0;
            bitp        <= BITP_TOP;
            trim_q      <= '0;
            cal_short_q <= 1'b1;
            cal_reset_q <= 1'b1;
            ota_hold_q  <= 1'b1;
            done_q      <= 1'b0;
        end else begin
            cnt <= cnt + 6'd1;
            case (state)
                S_START: begin
                    if (cnt == 6'(N_START - 1)) begin
                        state       <= S_RELEASE;
                        cnt         <= '0;
                        cal_reset_q <= 1'b0;          // reset opens while HOLD is on (R5)
                    end
                end
                S_RELEASE: begin
                    if (cnt == 6'(N_HOLD - 1)) begin
                        ota_hold_q <= 1'b0;           // HOLD falls 2 cycles after the reset (R5)
                    end
                    if (cnt == 6'(N_RELEASE - 1)) begin
                        state     <= S_SEARCH;
                        cnt       <= '0;
                        bitp      <= BITP_TOP;
                        trim_q[CODE_BITS-1] <= 1'b1;  // first trial: mid-scale (R14: zero 31|32)
                    end
                end
                S_SEARCH: begin
                    if (cnt == 6'(N_SETTLE - 1)) begin
                        // keep the bit if OUT is still 1
                        trim_q[bitp] <= csync2;
                        cnt          <= '0;
                        if (bitp == '0) begin
                            state <= S_TAIL;
                        end else begin
                            bitp             <= bitp - 1'b1;
                            trim_q[bitp - 1] <= 1'b1; // next trial bit
                        end
                    end
                end
                S_TAIL: begin
                    if (cnt == 6'(N_TAIL - 1)) begin
                        state       <= S_DONE;
                        cnt         <= '0;
                        cal_short_q <= 1'b0;          // RUN: input short opens
                        done_q      <= 1'b1;          // gates gclk from the next CLK low phase
                    end
                end
                S_DONE: begin
                    cnt <= cnt;                       // not reached once gclk has stopped
                end
                default: begin
                    state <= S_START;
                end
            endcase
        end
    end

    // THRESHOLD
    // On the free CLK, since gclk stops at DONE. A THR value is taken only when two successive
    // samples agree, so that a bus caught mid-change is never applied; a change reaches the trim
    // word on the third CLK rise. The sum follows the search's code on every edge, so the trim word
    // switches to it once, on DONE.
    localparam int unsigned THR_BITS = 4;
    localparam int unsigned SUM_BITS =
        ((CODE_BITS > THR_BITS + THR_SHIFT) ? CODE_BITS : THR_BITS + THR_SHIFT) + 1;
    localparam logic [SUM_BITS-1:0] TOP = SUM_BITS'((1 << CODE_BITS) - 1);

    logic [THR_BITS-1:0]  thr_a, thr_b;  // two successive samples of the pins
    logic [THR_BITS-1:0]  thr_q;         // the value in use
    logic [THR_BITS-1:0]  thr_next;
    logic [SUM_BITS-1:0]  sum;
    logic [CODE_BITS-1:0] run_q;         // trim word after DONE
    logic                 sat_q;

    assign thr_next = (thr_a == thr_b) ? thr_b : thr_q;
    assign sum      = SUM_BITS'(trim_q) + (SUM_BITS'(thr_next) << THR_SHIFT);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            thr_a <= '0;
            thr_b <= '0;
            thr_q <= '0;
            run_q <= '0;
            sat_q <= 1'b0;
        end else begin
            thr_a <= thr;
            thr_b <= thr_a;
            thr_q <= thr_next;
            run_q <= (sum > TOP) ? TOP[CODE_BITS-1:0] : sum[CODE_BITS-1:0];
            sat_q <= (sum > TOP);
        end
    end

    // OUTPUTS
    assign cal_short = cal_short_q;
    assign cal_reset = cal_reset_q;
    assign ota_hold  = ota_hold_q;
    assign done      = done_q;
    assign thr_sat   = done_q & sat_q;
    assign trim      = trim_ovr ? trim_in : (done_q ? run_q : trim_q);

endmodule
