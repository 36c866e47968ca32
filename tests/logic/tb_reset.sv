//----------------------------------------------------------------------
// tb_reset.sv  the sequencer from reset: no unknown output
//----------------------------------------------------------------------
// Phases as the transistor benches': T = 2 us, ph2 high 1000-1970 ns.
// rst_n leaves X for 0 at time 0 with start and cmp_q unknown (undriven
// at power-up): the reset alone must make every output known. Then:
//   - the reset is released in ph1 of the second period, and a whole test
//     runs (start raised, cmp_q from a toggling comparator stand-in);
//   - the reset falls again at five points of a test (mid-ph1 of the
//     wait, the arming rise of ph2, mid reference ph2, the judged ph2's
//     fall with cmp_clk rising, mid-ph1 under cmp_clk) and after a whole
//     test, with start and cmp_q unknown while it is low; each time a
//     test follows.
// Every output is sampled every 1 ns from 0.5 ns on (0.5 ns off the
// edges) and 1 ps after every change: each sample with an X or Z on an
// output counts once in unknowns. While rst_n is low every output must be
// 0: any other value counts in wrong_values. (The kit clock gate's latch
// has no reset: the reset holds its clock input low, so it takes cmp_en
// at once, before the first ph2.)
`timescale 1ns/1ps

module tb_reset;

    localparam real T = 2000.0;

    logic ph1 = 1'b0, ph2 = 1'b0;
    logic rst_n, start, cmp_q;

    initial forever begin
        ph1 = 1'b1; #970;
        ph1 = 1'b0; #30;
        ph2 = 1'b1; #970;
        ph2 = 1'b0; #30;
    end

    wire tst_en, thr_sel, smp, cmp_clk, done, pass;

    bist_seq dut (
        .clk(ph2), .rst_n(rst_n), .start(start), .cmp_q(cmp_q),
        .tst_en(tst_en), .thr_sel(thr_sel), .smp(smp), .cmp_clk(cmp_clk),
        .done(done), .pass(pass)
    );

    // comparator stand-in: a verdict toggling at each judgment, unknown
    // while the reset is low
    logic verdict = 1'b0;
    always @(posedge cmp_clk) begin
        verdict = ~verdict;
        #5 cmp_q = rst_n ? verdict : 1'bx;
    end
    always @(negedge cmp_clk) #5 cmp_q = rst_n ? 1'b0 : 1'bx;

    //------------------------------------------------------------------
    // Checks
    //------------------------------------------------------------------
    integer unknowns = 0, wrong_values = 0, samples = 0, shown = 0;

    task automatic note(input string what);
        if (shown < 40) begin
            shown = shown + 1;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic check();
        samples = samples + 1;
        if ((^{tst_en, thr_sel, smp, cmp_clk, done, pass}) === 1'bx) begin
            unknowns = unknowns + 1;
            note($sformatf("unknown: tst_en %b thr_sel %b smp %b cmp_clk %b done %b pass %b",
                           tst_en, thr_sel, smp, cmp_clk, done, pass));
        end
        if (rst_n === 1'b0 && {tst_en, thr_sel, smp, cmp_clk, done, pass} !== 6'b0) begin
            wrong_values = wrong_values + 1;
            note($sformatf("in reset: tst_en %b thr_sel %b smp %b cmp_clk %b done %b pass %b",
                           tst_en, thr_sel, smp, cmp_clk, done, pass));
        end
    endtask

    initial begin
        #0.5;
        forever begin
            check();
            #1;
        end
    end

    // and at every change of an output (after the time step settles)
    always @(tst_en or thr_sel or smp or cmp_clk or done or pass)
        if ($realtime > 0.0) #0.001 check();

    //------------------------------------------------------------------
    // Stimulus
    //------------------------------------------------------------------
    // Released at r in ph1 (600 ns into a period) with start raised: the
    // wait after reset is 8 periods, so the test arms at the 9th rise of
    // ph2, r + 16400 ns; its reference ph2 starts at r + 18400, the judged
    // low ph2 at r + 20400 and falls at r + 21370 (cmp_clk rises), the
    // next ph1 runs under cmp_clk from r + 21400. The reset falls again
    // at r + offset with start and cmp_q unknown, and is released in the
    // ph1 a period and a half later.
    real offsets [0:5] = '{1900.0, 16400.0, 18900.0, 21370.0, 21900.0, 32400.0};
    real r;
    integer k;

    initial begin
        rst_n = 1'b0;        // X to 0 at time 0
        start = 1'bx;
        cmp_q = 1'bx;
        r = 2600.0;
        for (k = 0; k < 6; k = k + 1) begin
            #(r - $realtime);
            rst_n <= 1'b1;
            start <= 1'b1;
            cmp_q  = 1'b0;
            #(r + offsets[k] - $realtime);
            rst_n <= 1'b0;
            start <= 1'bx;
            cmp_q  = 1'bx;
            r = T * ($floor($realtime / T) + 2.0) + 600.0;
        end
        #(r - $realtime);
        $display("samples = %0d", samples);
        $display("wrong_values = %0d", wrong_values);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
