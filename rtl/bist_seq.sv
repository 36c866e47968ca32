//----------------------------------------------------------------------
// bist_seq.sv  self-test sequencer, two threshold checks
//----------------------------------------------------------------------
`timescale 1ns/1ps

module bist_seq (
    input  logic clk,      // ph2, hold phase: high 1000 to 1970 ns
    input  logic rst_n,
    input  logic start,
    input  logic cmp_q,    // comparator: 1 when test output above threshold
    output logic tst_en,
    output logic thr_sel,  // 0 low threshold, 1 high threshold
    output logic smp,      // 1 from the end of a reference hold phase until
                           // after the judgment: comparator gates float
    output logic cmp_clk,  // rise samples the output, high evaluates
    output logic done,
    output logic pass
);

    //------------------------------------------------------------------
    // States
    //------------------------------------------------------------------
    // Each check is double-sampled: a reference period (no test charge,
    // the output holds the stage's offset alone) and then the injection,
    // whose output step from the reference is judged, so the offset
    // cancels. Lowering start after done returns to S_WAIT: raising it
    // again reruns the test without a reset (the wait after reset is
    // already served).
    typedef enum logic [2:0] {
        S_WAIT  = 3'd0,  // settle after reset, wait for start
        S_ARM   = 3'd1,  // tst_en rose: this ph2 unjudged, Ct on tstp from the next ph1
        S_REF_L = 3'd2,  // reference for the low threshold
        S_LOW   = 3'd3,  // injection judged against the low threshold
        S_REF_H = 3'd4,  // reference for the high threshold
        S_HIGH  = 3'd5,  // injection judged against the high threshold
        S_DONE  = 3'd6
    } state_t;

    localparam int unsigned WAIT_PERIODS = 8;

    state_t     state;
    logic [3:0] count;     // periods since reset, saturates
    logic       above_low; // first verdict
    logic       cmp_en;

    //------------------------------------------------------------------
    // Sequence, on the rising edge of ph2
    //------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_WAIT;
            count     <= '0;
            above_low <= 1'b0;
            tst_en    <= 1'b0;
            thr_sel   <= 1'b0;
            cmp_en    <= 1'b0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else begin
            case (state)
                S_WAIT: begin
                    if (count != 4'(WAIT_PERIODS))
                        count <= count + 4'd1;
                    else if (start) begin
                        state   <= S_ARM;
                        tst_en  <= 1'b1;
                        thr_sel <= 1'b0;
                    end
                end
                S_ARM: begin
                    state <= S_REF_L;
                end
                S_REF_L: begin
                    state  <= S_LOW;
                    cmp_en <= 1'b1;
                end
                S_LOW: begin
                    state     <= S_REF_H;
                    above_low <= cmp_q;
                    thr_sel   <= 1'b1;
                    cmp_en    <= 1'b0;
                end
                S_REF_H: begin
                    state  <= S_HIGH;
                    cmp_en <= 1'b1;
                end
                S_HIGH: begin
                    state  <= S_DONE;
                    tst_en <= 1'b0;
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                    pass   <= above_low & ~cmp_q;
                end
                S_DONE: begin
                    if (!start) begin
                        state <= S_WAIT;
                        done  <= 1'b0;
                        pass  <= 1'b0;
                    end
                end
                default: begin
                    state <= S_DONE;
                end
            endcase
        end
    end

    //------------------------------------------------------------------
    // smp: from the fall of ph2 ending a reference to the rise after the judgment
    //------------------------------------------------------------------
    // The comparator's gates float while smp is high, so they keep the
    // reference output. rel covers the reference's end to the judged
    // hold phase's end, cmp_en the judged period: one input of the or
    // changes at each edge, and smp falls with cmp_clk, both toward
    // holding the gates, so it cannot glitch. The stage takes smp and
    // not cmp_clk at the rise of ph1 to inject in the next ph2.
    logic rel;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rel <= 1'b0;
        else
            rel <= (state == S_REF_L) || (state == S_REF_H);
    end
    assign smp = rel | cmp_en;

    //------------------------------------------------------------------
    // Comparator clock: from the fall of ph2 to the next rise
    //------------------------------------------------------------------
    // The comparator samples the settled output at the fall of ph2, the
    // end of the judged hold phase, before the phase edges disturb it.
    // The kit's latch clock gate on the inverted ph2: its latch is open
    // while ph2 is high and takes cmp_en there (set at the rise of ph2),
    // and the gate passes the low phase of ph2 whole, with no glitch and
    // the same edges as (cmp_en and not ph2). The reset holds the gate's
    // clock input low: its latch, which has no reset, is open and takes
    // cmp_en = 0, so cmp_clk is 0 from the reset on, whatever the latch
    // held at power-up. rst_n rises with cmp_en low, so the release makes
    // no pulse; falling under cmp_clk, it ends the pulse, as it ends the
    // test.
    logic clk_n;
    assign clk_n = ~clk & rst_n;

    sg13g2_lgcp_1 u_cmp_cg (
        .CLK  (clk_n),
        .GATE (cmp_en),
        .GCLK (cmp_clk)
    );

endmodule
