`timescale 1ns/1ps
// Self-checking Icarus testbench of cal_fsm: reset, searches to known codes, EN and RST_N at odd times.

module tb_cal_fsm;

    localparam real TCLK = 1000.0;  // ns, 1 MHz

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;       // power-up: state unknown until reset is asserted
    logic       en = 1'b1;
    logic       cmp;
    logic       trim_ovr = 1'b0;
    logic [5:0] trim_in = 6'b000000;
    logic [3:0] thr = 4'd0;
    wire        cal_short, cal_reset, ota_hold, done, thr_sat;
    wire  [5:0] trim;
    // All outputs as one vector: Icarus 13 gives $isunknown of a concatenation as 1 even when every
    // bit is known, so the check reads this net.
    wire [10:0] outs = {cal_short, cal_reset, ota_hold, trim, done, thr_sat};

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .trim_ovr(trim_ovr), .trim_in(trim_in),
        .thr(thr), .cal_short(cal_short), .cal_reset(cal_reset), .ota_hold(ota_hold), .trim(trim),
        .done(done), .thr_sat(thr_sat)
    );

    // 1 MHz clock, rising at 500 ns + n us as in the chain benches' fixture.
    always #(TCLK / 2) clk = ~clk;

    int unsigned nedge = 0;   // CLK rising edges so far
    int unsigned ngclk = 0;   // gated-clock rising edges so far
    always @(posedge clk) nedge++;
    always @(posedge dut.gclk) ngclk++;

    // Comparator model (architecture, section 4): OUT = 1 while the code is at or below K, answering
    // cdly ns after the trim word changes (transport delay).
    int  kcmp = 45;
    real cdly = 3000.0;
    always @(trim or kcmp) cmp <= #(cdly) (int'(trim) <= kcmp);

    // Transitions of the controls, for the glitch count.
    int unsigned tr_sh = 0, tr_rs = 0, tr_ho = 0, tr_dn = 0;
    always @(cal_short) tr_sh++;
    always @(cal_reset) tr_rs++;
    always @(ota_hold) tr_ho++;
    always @(done) tr_dn++;

    int unsigned checks = 0;
    int unsigned fails = 0;

    task automatic chk(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            $display("FAIL t=%0t: %s", $realtime, what);
        end
    endtask

    task automatic chk_reset_values(input string where);
        chk(!$isunknown(outs),
            $sformatf("%s: outputs unknown (%b %b %b %b %b %b)", where,
                      cal_short, cal_reset, ota_hold, trim, done, thr_sat));
        chk(cal_short === 1'b1 && cal_reset === 1'b1 && ota_hold === 1'b1,
            $sformatf("%s: controls %b%b%b, want 111", where, cal_short, cal_reset, ota_hold));
        chk(done === 1'b0, $sformatf("%s: done %b, want 0", where, done));
        chk(thr_sat === 1'b0, $sformatf("%s: thr_sat %b, want 0", where, thr_sat));
        chk(trim === 6'd0 || trim_ovr, $sformatf("%s: trim %b, want 0", where, trim));
    endtask

    // Reference search: the trial word in window j (bit 5 - j) and the result.
    function automatic logic [5:0] trial_of(input int k, input int j);
        logic [5:0] code = 6'd0;
        for (int i = 0; i < j; i++) begin
            logic [5:0] t = code | (6'd1 << (5 - i));
            if (int'(t) <= k) code = t;
        end
        return code | (6'd1 << (5 - j));
    endfunction

    function automatic logic [5:0] result_of(input int k);
        logic [5:0] code = 6'd0;
        for (int i = 0; i < 6; i++) begin
            logic [5:0] t = code | (6'd1 << (5 - i));
            if (int'(t) <= k) code = t;
        end
        return code;
    endfunction

    // Expected trim after edge k (counted from the pins' release), for a settled comparator.
    function automatic logic [5:0] trim_at(input int k, input int kk);
        int c = k - 2;  // cycle after the release
        if (c < 56) return 6'd0;
        if (c >= 116) return result_of(kk);
        return trial_of(kk, (c - 56) / 10);
    endfunction

    // Release the reset (by rst_n or by en) off_ns after a clock edge, then check every edge to
    // 125 and 50 more with the comparator flipped. With exact = 0 the trim word is not checked
    // cycle by cycle (a late comparator) and the result is returned for the caller to judge.
    task automatic run_cal(input int kk, input real off_ns, input bit by_rst, input bit exact,
                           output logic [5:0] code, input string name);
        int unsigned e0, g0, s0, r0, h0, d0;
        int k;
        logic [5:0] held;
        kcmp = kk;
        #(5 * TCLK);             // reset held; the comparator model settles
        @(posedge clk);
        #(off_ns);
        if (by_rst) rst_n = 1'b1; else en = 1'b1;
        e0 = nedge;
        g0 = ngclk;
        s0 = tr_sh; r0 = tr_rs; h0 = tr_ho; d0 = tr_dn;
        for (k = 1; k <= 125; k++) begin
            @(posedge clk);
            #2;
            chk(nedge - e0 == k, $sformatf("%s: edge count %0d, want %0d", name, nedge - e0, k));
            chk(!$isunknown(outs),
                $sformatf("%s edge %0d: outputs unknown", name, k));
            chk(dut.rst_sync_n === (k >= 2),
                $sformatf("%s edge %0d: synchronised reset %b", name, k, dut.rst_sync_n));
            chk(ngclk - g0 == ((k >= 3) ? ((k < 120) ? k - 2 : 118) : 0),
                $sformatf("%s edge %0d: %0d gated-clock edges", name, k, ngclk - g0));
            chk(cal_reset === (k < 50), $sformatf("%s edge %0d: cal_reset %b", name, k, cal_reset));
            chk(ota_hold === (k < 52), $sformatf("%s edge %0d: ota_hold %b", name, k, ota_hold));
            chk(cal_short === (k < 120), $sformatf("%s edge %0d: cal_short %b", name, k, cal_short));
            chk(done === (k >= 120), $sformatf("%s edge %0d: done %b", name, k, done));
            if (exact)
                chk(trim === trim_at(k, kk), $sformatf("%s edge %0d: trim %0d, want %0d", name, k,
                                                       trim, trim_at(k, kk)));
        end
        code = trim;
        // After done: flip the comparator; 50 edges with nothing moving and no gated-clock edge.
        held = trim;
        g0 = ngclk;
        kcmp = (kk < 32) ? 63 : -1;
        for (k = 0; k < 50; k++) begin
            @(posedge clk);
            #2;
            chk(trim === held && done === 1'b1 && cal_short === 1'b0 && cal_reset === 1'b0 &&
                ota_hold === 1'b0, $sformatf("%s: moved after done (trim %0d done %b)", name,
                                             trim, done));
        end
        chk(ngclk == g0, $sformatf("%s: %0d gated-clock edges after done, want 0", name,
                                    ngclk - g0));
        chk(tr_sh - s0 == 1 && tr_rs - r0 == 1 && tr_ho - h0 == 1 && tr_dn - d0 == 1,
            $sformatf("%s: control transitions sh %0d rs %0d ho %0d done %0d, want 1 each", name,
                      tr_sh - s0, tr_rs - r0, tr_ho - h0, tr_dn - d0));
    endtask

    task automatic en_low_check(input string name);
        en = 1'b0;
        #1;
        chk_reset_values($sformatf("%s: en low", name));
        repeat (3) begin
            @(posedge clk);
            #2;
            chk_reset_values($sformatf("%s: en low, clock running", name));
        end
    endtask

    // THR set 300 ns after a CLK rise: the trim word holds for two rises and takes the sum on the
    // third, with DONE high and no gated-clock edge.
    task automatic thr_sum(input logic [3:0] value, input logic [5:0] code, input logic [5:0] want,
                           input bit sat);
        int unsigned g0;
        logic [5:0] held;
        g0 = ngclk;
        @(posedge clk);
        #300;
        held = trim;
        thr = value;
        for (int k = 1; k <= 3; k++) begin
            @(posedge clk);
            #2;
            chk(done === 1'b1 && cal_short === 1'b0,
                $sformatf("THR %0d: rise %0d, done %b cal_short %b", value, k, done, cal_short));
            if (k < 3)
                chk(trim === held, $sformatf("THR %0d: rise %0d, trim %0d, want %0d", value, k,
                                               trim, held));
        end
        chk(trim === want && thr_sat === sat,
            $sformatf("THR %0d on code %0d: trim %0d thr_sat %b, want %0d %b", value, code, trim,
                      thr_sat, want, sat));
        chk(ngclk == g0, $sformatf("THR %0d: %0d gated-clock edges", value, ngclk - g0));
    endtask

    // R13: the synchronised reset releases just after a CLK edge that the gate does not pass.
    always @(posedge dut.rst_sync_n) begin
        #0.001;
        chk(dut.gclk === 1'b0, "gated clock high at the synchronised release");
    end

    logic [5:0] code;
    int         nruns = 0;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // (a) reset asserted at 10 ns, before any clock edge (the first is at 500 ns).
        #10;
        rst_n = 1'b0;
        en    = 1'b0;
        #1;
        chk_reset_values("reset asserted, before the first clock edge");
        repeat (6) begin
            @(posedge clk);
            #2;
            chk_reset_values("reset, clock running");
            @(negedge clk);
            #2;
            chk_reset_values("reset, clock low");
        end
        chk(ngclk == 0, "gated clock ran during reset");

        // (d) in reset: trim_ovr puts trim_in on trim.
        for (int v = 0; v < 64; v += 21) begin
            trim_ovr = 1'b1;
            trim_in  = 6'(v);
            #1;
            chk(trim === 6'(v), $sformatf("trim_ovr in reset: trim %0d, want %0d", trim, v));
        end
        trim_ovr = 1'b0;
        trim_in  = 6'd0;
        #1;
        chk(trim === 6'd0, "trim_ovr off in reset: trim not 0");

        // (b) release rst_n (en high) 1 ns after a clock edge; search to K = 45.
        en = 1'b1;
        run_cal(45, 1.0, 1'b1, 1'b1, code, "K=45");
        chk(code === 6'd45, $sformatf("K=45: result %0d", code));
        $display("tb_cal_fsm: K=45 search done at edge 120 after release, code %0d", code);
        nruns++;

        // (d) after done: trim_ovr on and off.
        trim_ovr = 1'b1;
        trim_in  = 6'b010101;
        #1;
        chk(trim === 6'b010101, "trim_ovr after done: trim not trim_in");
        trim_in = 6'b101010;
        #1;
        chk(trim === 6'b101010, "trim_ovr after done: trim does not follow trim_in");
        trim_ovr = 1'b0;
        #1;
        chk(trim === 6'd45, "trim_ovr off after done: trim not the register (45)");

        // THR after done: 45 + 14, 45 + 15, back to 0; trim_ovr passes trim_in raw.
        thr_sum(4'd14, 6'd45, 6'd59, 1'b0);
        thr_sum(4'd15, 6'd45, 6'd60, 1'b0);
        trim_ovr = 1'b1;
        trim_in  = 6'd3;
        #1;
        chk(trim === 6'd3, "trim_ovr with THR 15: trim not trim_in");
        trim_ovr = 1'b0;
        thr_sum(4'd0, 6'd45, 6'd45, 1'b0);
        $display("tb_cal_fsm: THR 14 and 15 on code 45 give 59 and 60");

        // (c) en low after done clears done; en high: a full new search to K = 18.
        en_low_check("K=45 then en low");
        run_cal(18, 300.0, 1'b0, 1'b1, code, "K=18 (en raised again)");
        chk(code === 6'd18, $sformatf("K=18: result %0d", code));
        $display("tb_cal_fsm: K=18 search after en low/high, code %0d", code);
        nruns++;

        // (e) every code, alternately released by en and by rst_n, 1 ns after / before an edge.
        for (int kk = 0; kk < 64; kk++) begin
            bit by_rst;
            by_rst = kk[0];
            if (by_rst) begin
                rst_n = 1'b0;
                en = 1'b0;
                #1;
                chk_reset_values($sformatf("K=%0d: rst_n low", kk));
                en = 1'b1;
            end else begin
                en_low_check($sformatf("K=%0d", kk));
            end
            run_cal(kk, kk[1] ? TCLK - 1.0 : 1.0, by_rst, 1'b1, code, $sformatf("K=%0d", kk));
            chk(code === 6'(kk), $sformatf("K=%0d: result %0d", kk, code));
            nruns++;
        end
        $display("tb_cal_fsm: codes 0 to 63 searched, released by rst_n and by en, 1 ns either side of an edge");

        // THR on the last code (63): the sum saturates; thr_sat is 0 again in reset.
        thr_sum(4'd1, 6'd63, 6'd63, 1'b1);
        rst_n = 1'b0;
        #1;
        chk_reset_values("THR 1 on code 63: rst_n low");
        rst_n = 1'b1;
        thr = 4'd0;
        $display("tb_cal_fsm: THR 1 on code 63 gives 63 with thr_sat");

        // (f) en pulse in the search (edge 80 after release): START at once, then a full search.
        en_low_check("before en pulse");
        kcmp = 27;
        #(5 * TCLK);
        @(posedge clk);
        #100;
        en = 1'b1;
        repeat (80) @(posedge clk);
        #200;
        chk(cal_short === 1'b1 && cal_reset === 1'b0 && ota_hold === 1'b0 && done === 1'b0,
            "en pulse: not in SEARCH at edge 80");
        en = 1'b0;
        #1;
        chk_reset_values("en pulse in SEARCH: en low");
        #300;
        chk_reset_values("en pulse in SEARCH: en low, 300 ns later");
        run_cal(27, 200.0, 1'b0, 1'b1, code, "K=27 after en pulse");
        chk(code === 6'd27, $sformatf("K=27 after en pulse: result %0d", code));
        nruns++;

        // (g) settle window, R14: comparator answers 7.99 us / 8.01 us after the trial code.
        en_low_check("before settle 7.99 us");
        cdly = 7990.0;
        run_cal(45, 1.0, 1'b0, 1'b1, code, "K=45 cmp 7.99 us late");
        chk(code === 6'd45, $sformatf("cmp 7.99 us late: result %0d, want 45", code));
        nruns++;
        en_low_check("before settle 8.01 us");
        cdly = 8010.0;
        run_cal(45, 1.0, 1'b0, 1'b0, code, "K=45 cmp 8.01 us late");
        chk(code !== 6'd45, $sformatf("cmp 8.01 us late: result %0d, want a wrong code", code));
        $display("tb_cal_fsm: settle window: cmp 7.99 us late gives 45, 8.01 us late gives %0d", code);
        nruns++;
        cdly = 3000.0;

        $display("tb_cal_fsm: %0d searches, %0d checks, %0d failures", nruns, checks, fails);
        if (fails != 0) $fatal(1, "tb_cal_fsm: FAIL (%0d failures)", fails);
        $display("tb_cal_fsm: PASS");
        $finish;
    end

    // A hang must fail too: bound the run.
    initial begin
        #(200.0 * 1000.0 * TCLK);
        $fatal(1, "tb_cal_fsm: FAIL (timeout)");
    end

endmodule
