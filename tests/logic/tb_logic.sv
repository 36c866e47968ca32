//----------------------------------------------------------------------
// tb_logic.sv  self-checking bench of the sequencer around the stage model
//----------------------------------------------------------------------
// The sequencer (rtl/bist_seq.sv) clocked by ph2, the stage's self-test
// glue as a behavioural copy of the stage's gates (injd, inj, t1o, tinj:
// the stage's self-test comparator section), three stage models whose
// test outputs lie inside the window (VTEST 0.50 V), below it (0.44 V)
// and above it (0.56 V), and a behavioural comparator.
//
// Phases as the transistor benches': T = 2 us, ph1 0-970 ns, ph2
// 1000-1970 ns. The models' tst_en is tinj, "test charge injected this
// period". Every model carries an output offset VOS of 30 mV, more than
// the 10 mV between each threshold and the nearest outside level: only
// double sampling judges each level right.
//
// Comparator: at the rise of smp (the end of a reference hold phase) it
// keeps the output; at the rise of cmp_clk (the end of the judged hold
// phase) it takes the step from that reference against 0.45 V (thr_sel
// low) or 0.55 V (thr_sel high), and 5 ns later sets cmp_q, which it
// clears 5 ns after cmp_clk falls, as the StrongARM latch resets.
//
// Runs: the first with start raised during the wait after reset; then
// start raised at each point of the period (ph1 rise, in ph1, ph1 fall,
// the gap after ph1, ph2 rise, in ph2, ph2 fall, the gap after ph2) for
// each of the three levels; start falls a period after done and is raised
// again for the next run, with no reset. Inputs change by non-blocking
// assignment: raised on a ph2 rise, start is taken at the next rise.
//
// Expected waveforms from the arming edge tA (the first rise of ph2 that
// sees start once the wait is served):
//   tst_en   [tA, tA+5T)
//   smp      [tA+T+970, tA+3T) and [tA+3T+970, tA+5T)
//   cmp_clk  [tA+2T+970, tA+3T) and [tA+4T+970, tA+5T)
//   tinj     [tA+T+1000, tA+2T+1000) and [tA+3T+1000, tA+4T+1000)
//   thr_sel  low through [tA, tA+3T), high through [tA+3T, tA+5T)
//   done     [tA+5T, tD), tD the first rise of ph2 that sees start low
//   pass     done, for the level inside the window only
// checked every 5 ns (2.5 ns off the edges), with no X or Z on any output; each run also counts the rising edges (two of smp,
// cmp_clk and tinj, one of tst_en and done: none hidden between samples)
// and the judgments (low threshold, then high; each step on the side its
// level calls for). Prints failures = N.
`timescale 1ns/1ps

module tb_logic;

    localparam real T      = 2000.0;
    localparam real VCM    = 0.6;
    localparam real VOS    = 0.03;
    localparam real THR_LO = 0.45;
    localparam real THR_HI = 0.55;
    localparam real T_WAIT = 19000.0;  // 9th rise of ph2 after the reset falls at 2.6 us
    localparam real NEVER  = 1.0e12;

    //------------------------------------------------------------------
    // Phases, controls
    //------------------------------------------------------------------
    logic ph1 = 1'b0, ph2 = 1'b0;
    logic rst_n, start = 1'b0, cmp_q = 1'b0;

    // reset from the start: rst_n leaves X for 0 at time 0, an edge
    initial rst_n = 1'b0;

    initial forever begin
        ph1 = 1'b1; #970;
        ph1 = 1'b0; #30;
        ph2 = 1'b1; #970;
        ph2 = 1'b0; #30;
    end

    //------------------------------------------------------------------
    // Sequencer
    //------------------------------------------------------------------
    wire tst_en, thr_sel, smp, cmp_clk, done, pass;

    bist_seq dut (
        .clk(ph2), .rst_n(rst_n), .start(start), .cmp_q(cmp_q),
        .tst_en(tst_en), .thr_sel(thr_sel), .smp(smp), .cmp_clk(cmp_clk),
        .done(done), .pass(pass)
    );

    //------------------------------------------------------------------
    // Stage's self-test glue, behavioural copy
    //------------------------------------------------------------------
    // injd = smp and not cmp_clk (nor2b); inj its register on the rise of
    // ph1, cleared while tst_en is low (dfrbp); t1o = ph1 or (ph2 and not
    // inj) (a21o); tinj = tst_en and inj (and2)
    logic inj;
    wire  injd = smp & ~cmp_clk;
    always @(posedge ph1 or negedge tst_en)
        if (!tst_en) inj <= 1'b0;
        else         inj <= injd;
    wire  tinj = tst_en & inj;
    wire  t1o  = ph1 | (ph2 & ~inj);

    //------------------------------------------------------------------
    // Stage models: inside, below and above the window
    //------------------------------------------------------------------
    real vinp = VCM, vinn = VCM;
    real vp0, vn0, vp1, vn1, vp2, vn2;

    jamsa_model #(.VOS(VOS), .VCM(VCM), .VTEST(0.50)) m_in (
        .ph1(ph1), .ph2(ph2), .tst_en(tinj), .thr_sel(thr_sel),
        .vinp(vinp), .vinn(vinn), .voutp(vp0), .voutn(vn0));
    jamsa_model #(.VOS(VOS), .VCM(VCM), .VTEST(0.44)) m_lo (
        .ph1(ph1), .ph2(ph2), .tst_en(tinj), .thr_sel(thr_sel),
        .vinp(vinp), .vinn(vinn), .voutp(vp1), .voutn(vn1));
    jamsa_model #(.VOS(VOS), .VCM(VCM), .VTEST(0.56)) m_hi (
        .ph1(ph1), .ph2(ph2), .tst_en(tinj), .thr_sel(thr_sel),
        .vinp(vinp), .vinn(vinn), .voutp(vp2), .voutn(vn2));

    integer lvl = 0;  // 0 inside, 1 below, 2 above
    function automatic real vod();
        case (lvl)
            1:       return vp1 - vn1;
            2:       return vp2 - vn2;
            default: return vp0 - vn0;
        endcase
    endfunction

    //------------------------------------------------------------------
    // Behavioural comparator
    //------------------------------------------------------------------
    real    vref = 0.0, vstep, step_lo, step_hi;
    logic   thr_lo_seen, thr_hi_seen, verdict;
    integer njudge = 0, nref = 0;

    always @(posedge smp) begin
        vref = vod();
        nref = nref + 1;
    end

    always @(posedge cmp_clk) begin
        vstep = vod() - vref;
        if (!thr_sel) begin
            step_lo     = vstep;
            thr_lo_seen = 1'b1;
        end else begin
            step_hi     = vstep;
            thr_hi_seen = 1'b1;
        end
        verdict = vstep > (thr_sel ? THR_HI : THR_LO);
        njudge  = njudge + 1;
        #5 cmp_q = verdict;
    end

    always @(negedge cmp_clk) #5 cmp_q = 1'b0;

    //------------------------------------------------------------------
    // Expected waveforms, checked every 5 ns
    //------------------------------------------------------------------
    real    tA = NEVER, tD = NEVER;
    logic   exp_pass = 1'b0;
    integer failures = 0, samples = 0, shown = 0;

    function automatic logic in_win(input real t, input real a, input real b);
        return (t >= a) && (t < b);
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (shown < 40) begin
            shown = shown + 1;
            $display("FAIL %0.1f ns: %s (tA %0.1f)", $realtime, what, tA);
        end
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        if (got !== want)
            fail($sformatf("%s is %b, %b expected", name, got, want));
    endtask

    initial begin
        #2.5;
        forever begin
            check_sample();
            #5;
        end
    end

    task automatic check_sample();
        real t;
        logic e_tst, e_smp, e_clk, e_inj, e_done;
        t = $realtime;
        samples = samples + 1;
        if ((^{tst_en, thr_sel, smp, cmp_clk, done, pass}) === 1'bx)
            fail($sformatf("unknown output: tst_en %b thr_sel %b smp %b cmp_clk %b done %b pass %b",
                           tst_en, thr_sel, smp, cmp_clk, done, pass));
        e_tst  = in_win(t, tA, tA + 5*T);
        e_smp  = in_win(t, tA + T + 970, tA + 3*T) || in_win(t, tA + 3*T + 970, tA + 5*T);
        e_clk  = in_win(t, tA + 2*T + 970, tA + 3*T) || in_win(t, tA + 4*T + 970, tA + 5*T);
        e_inj  = in_win(t, tA + T + 1000, tA + 2*T + 1000) ||
                 in_win(t, tA + 3*T + 1000, tA + 4*T + 1000);
        e_done = in_win(t, tA + 5*T, tD);
        expect_bit("tst_en", tst_en, e_tst);
        expect_bit("smp", smp, e_smp);
        expect_bit("cmp_clk", cmp_clk, e_clk);
        expect_bit("tinj", tinj, e_inj);
        expect_bit("done", done, e_done);
        expect_bit("pass", pass, e_done & exp_pass);
        if (in_win(t, tA, tA + 3*T))
            expect_bit("thr_sel", thr_sel, 1'b0);
        if (in_win(t, tA + 3*T, tA + 5*T))
            expect_bit("thr_sel", thr_sel, 1'b1);
    endtask

    //------------------------------------------------------------------
    // Edge counts
    //------------------------------------------------------------------
    integer r_tst = 0, r_smp = 0, r_clk = 0, r_inj = 0, r_done = 0;
    always @(posedge tst_en)  r_tst  = r_tst + 1;
    always @(posedge smp)     r_smp  = r_smp + 1;
    always @(posedge cmp_clk) r_clk  = r_clk + 1;
    always @(posedge tinj)    r_inj  = r_inj + 1;
    always @(posedge done)    r_done = r_done + 1;

    //------------------------------------------------------------------
    // Runs
    //------------------------------------------------------------------
    // first rise of ph2 strictly after t (start set by NBA on an edge is
    // seen at the next), not before the wait after reset is served
    function automatic real arm_edge(input real t);
        real e;
        e = 1000.0 + T * ($floor((t - 1000.0) / T) + 1.0);
        return (e < T_WAIT) ? T_WAIT : e;
    endfunction

    integer runs = 0;

    task automatic run(input real t_start, input integer level);
        integer c_tst, c_smp, c_clk, c_inj, c_done, c_judge, c_ref;
        real    t_low;
        lvl      = level;
        exp_pass = (level == 0);
        c_tst = r_tst; c_smp = r_smp; c_clk = r_clk; c_inj = r_inj; c_done = r_done;
        c_judge = njudge; c_ref = nref;
        thr_lo_seen = 1'b0; thr_hi_seen = 1'b0;
        #(t_start - $realtime);
        start <= 1'b1;
        tA = arm_edge(t_start);
        tD = NEVER;
        // start falls mid-ph2 a period after done; done falls a period later
        t_low = tA + 6*T + 500.0;
        #(t_low - $realtime);
        start <= 1'b0;
        tD = tA + 7*T;
        #(tD + T + 100.0 - $realtime);
        runs = runs + 1;
        if (r_tst - c_tst != 1)   fail($sformatf("run %0d: %0d rises of tst_en", runs, r_tst - c_tst));
        if (r_smp - c_smp != 2)   fail($sformatf("run %0d: %0d rises of smp", runs, r_smp - c_smp));
        if (r_clk - c_clk != 2)   fail($sformatf("run %0d: %0d rises of cmp_clk", runs, r_clk - c_clk));
        if (r_inj - c_inj != 2)   fail($sformatf("run %0d: %0d rises of tinj", runs, r_inj - c_inj));
        if (r_done - c_done != 1) fail($sformatf("run %0d: %0d rises of done", runs, r_done - c_done));
        if (njudge - c_judge != 2 || !thr_lo_seen || !thr_hi_seen)
            fail($sformatf("run %0d: %0d judgments, low threshold %b, high %b",
                           runs, njudge - c_judge, thr_lo_seen, thr_hi_seen));
        // each measured test output on the side of each threshold that its
        // level calls for, so the expected verdict is the right one
        case (level)
            0: if (!(step_lo > THR_LO && step_hi < THR_HI))
                   fail($sformatf("run %0d: inside level measured %.4f, %.4f V", runs, step_lo, step_hi));
            1: if (!(step_lo < THR_LO && step_hi < THR_LO))
                   fail($sformatf("run %0d: low level measured %.4f, %.4f V", runs, step_lo, step_hi));
            default: if (!(step_lo > THR_HI && step_hi > THR_HI))
                   fail($sformatf("run %0d: high level measured %.4f, %.4f V", runs, step_lo, step_hi));
        endcase
        $display("run %0d: start %0.1f ns, armed %0.1f ns, level %0d, steps %.4f %.4f V, pass %0d",
                 runs, t_start, tA, level, step_lo, step_hi, exp_pass);
    endtask

    real offsets [0:7] = '{0.0, 500.0, 970.0, 985.0, 1000.0, 1500.0, 1970.0, 1985.0};
    integer i, k;
    real    base;

    initial begin
        // reset released in ph1 of the second period, as the transistor
        // benches do; start raised during the wait
        #2600 rst_n <= 1'b1;
        run(4500.0, 0);
        for (k = 0; k < 3; k = k + 1)
            for (i = 0; i < 8; i = i + 1) begin
                base = T * ($floor($realtime / T) + 1.0);
                run(base + offsets[i], (i + k) % 3);
            end
        if (runs != 25)
            fail($sformatf("%0d runs of 25", runs));
        $display("runs = %0d", runs);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
