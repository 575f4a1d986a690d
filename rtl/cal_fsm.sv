`timescale 1ns/1ps
// cal_fsm: power-up offset calibration of gwaro-slicer (architecture, sections 3 to 5).
//
// One clock, CLK at 1 MHz. Counted in CLK cycles from the synchronised reset release (the CLK edge
// at which the second reset-synchroniser flop rises, 2 CLK edges after RST_N and EN are both high):
//   START    48  cal_short=1 cal_reset=1 ota_hold=1          (start-up, every loop settles)
//   RELEASE   8  cal_reset falls at its start, ota_hold 2 cycles later (design review, R5)
//   SEARCH   60  6 bits x SETTLE 10, bit 5 first; the comparator synchroniser counted inside (R14)
//   tail      2
//   RUN          cal_short falls, done=1, trim held, the FSM's clock gated off
// DONE therefore rises on the 118th CLK edge after the release, the 120th after the pins rise.
//
// Search polarity (architecture, section 4): with the input shorted, OUT (cmp) = 1 means the
// threshold still lies below zero input, and a higher code raises it: a trial bit is kept if the
// synchronised cmp is 1 at the end of its SETTLE window, else cleared. The result is the largest
// code whose comparator answer is 1.
//
// Reset (design review, R13): rst_n low OR en low asserts the internal reset at once; it is released
// through a 2-flop synchroniser on the free CLK, so a release near an edge cannot split the flops.
// EN low clears done, puts the controls back to START (1,1,1) and stops the FSM's clock; EN raised
// again starts a full new calibration. The controls come straight from flops that reset to 1,1,1
// (no decoded glitch at START to RELEASE, R13); done resets to 0, the trim register to 0.
//
// Synthesisable: no initial blocks, no delays. The clock gate is a latch + AND (a sky130_fd_sc_hd
// dlclkp cell does the same); the flow may map it onto that cell.

module cal_fsm (
    input  logic       clk,       // 1 MHz calibration clock (architecture, section 2)
    input  logic       rst_n,     // chip power-on reset, active low, asynchronous assert
    input  logic       en,        // low: held in START, done low, clock stopped
    input  logic       cmp,       // comparator OUT, asynchronous to clk (2-flop synchroniser)
    input  logic       trim_ovr,  // test mode: the trim word from trim_in
    input  logic [5:0] trim_in,
    output logic       cal_short, // 1 = input short on (START, RELEASE, SEARCH)
    output logic       cal_reset, // 1 = Cf reset on (START)
    output logic       ota_hold,  // 1 = OTA hold on (START, first 2 cycles of RELEASE)
    output logic [5:0] trim,      // trim word to the DAC
    output logic       done       // calibration finished, trim held
);

    // Durations in cycles (architecture, section 4, calibration timing).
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

    // ---------------------------------------------------------------------------------------------
    // Reset: asynchronous assert from either pin, synchronous release (R13).
    // These 2 flops are clocked by the free CLK (not the gated clock): they still see CLK after DONE,
    // so that a new EN release is synchronised even though the FSM's own clock is stopped.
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

    // ---------------------------------------------------------------------------------------------
    // Integrated clock gate (architecture, section 2: CLK gated off inside the IP once DONE).
    // Latch transparent while CLK is low, so the enable can only change while gclk is low: no
    // glitch, no shortened pulse. Enabled once the synchronised reset is released and until done;
    // held off during reset (EN low stops the clock, R13). The release edge itself is not passed
    // (the latch holds 0 through it): the first gclk edge is the CLK edge after the release.
    logic done_q;
    logic gate_en_l;
    logic gclk;

    always_latch begin
        if (!clk) gate_en_l = rst_sync_n & ~done_q;
    end

    assign gclk = clk & gate_en_l;

    // ---------------------------------------------------------------------------------------------
    // Comparator synchroniser: cmp is asynchronous (a starved Schmitt output). Its 2 cycles are
    // counted inside each SETTLE window of 10 (R14): a trial code set on the window's first edge has
    // 8 cycles until the first flop samples it.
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

    // ---------------------------------------------------------------------------------------------
    // Sequencer. state and cnt describe the current cycle; the controls are registered on the edge
    // that enters each phase, so they leave flops directly (R13).
    state_t     state;
    logic [5:0] cnt;         // cycle within the phase (largest: 47 in START)
    logic [2:0] bitp;        // bit under trial in SEARCH, 5 down to 0
    logic [5:0] trim_q;      // the trial code, then the result
    logic       cal_short_q, cal_reset_q, ota_hold_q;

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state       <= S_START;
            cnt         <= '0;
            bitp        <= 3'd5;
            trim_q      <= 6'b000000;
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
                        bitp      <= 3'd5;
                        trim_q[5] <= 1'b1;            // first trial: mid-scale (R14: zero 31|32)
                    end
                end
                S_SEARCH: begin
                    if (cnt == 6'(N_SETTLE - 1)) begin
                        // Last cycle of the window: csync2 holds cmp as sampled 8 cycles after
                        // the trial was set. Keep the bit if OUT is still 1 (section 4).
                        trim_q[bitp] <= csync2;
                        cnt          <= '0;
                        if (bitp == 3'd0) begin
                            state <= S_TAIL;
                        end else begin
                            bitp             <= bitp - 3'd1;
                            trim_q[bitp - 1] <= 1'b1; // next trial bit
                        end
                    end
                end
                S_TAIL: begin
                    if (cnt == 6'(N_TAIL - 1)) begin
                        state       <= S_DONE;
                        cnt         <= '0;
                        cal_short_q <= 1'b0;          // RUN: input short opens (section 5)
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

    // ---------------------------------------------------------------------------------------------
    // Outputs: controls and done straight from flops; trim from the register unless the test mode
    // puts the pins' word on the DAC (architecture, section 2: TRIM_OVR, TRIM_IN).
    assign cal_short = cal_short_q;
    assign cal_reset = cal_reset_q;
    assign ota_hold  = ota_hold_q;
    assign done      = done_q;
    assign trim      = trim_ovr ? trim_in : trim_q;

endmodule
