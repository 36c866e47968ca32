//-----------------------------------------------------------------------------
// jamsa_model_tb.sv  Drives the real-number model with the benches' phases
//-----------------------------------------------------------------------------
// T = 2 us: ph1 0-970 ns, ph2 1000-1970 ns (architecture, "Timing").
// MODE 0, step: input 0 in periods 0 to 5, +VSTEP differential sampled in
//   period 6, -VSTEP in period 7, as the model bench's transistor deck;
//   ph2 lasts HOLD_NS (970 in the benches' phases; the model bench holds
//   longer, as its transistor deck holds period 6, to read a settled
//   output). Prints "read K VOD" 5 ns before each ph2 falls, "mid K VOD"
//   965 ns into each ph2, and "wave T VOD" every 0.5 ns through the hold
//   phase of period 6.
// MODE 1, sine: a coherent sine of CYCLES cycles over NSAMP periods,
//   amplitude VSTEP differential; prints "sample K VOD" at the same read.
// MODE 2, self-test: tst_en high from period 1; prints "read K VOD".
// The parameters of the model come in by iverilog -P.
`timescale 1ns/1ps

module jamsa_model_tb #(
    parameter integer MODE   = 0,
    parameter integer NSAMP  = 256,
    parameter integer CYCLES = 31,
    parameter real VSTEP       = 0.4,
    parameter real HOLD_NS     = 970.0,
    parameter real A0          = 2.04e3,
    parameter real SR_V_PER_US = 7.8,
    parameter real TAU_NS      = 50.0,
    parameter real VOS         = 0.0,
    parameter real VCM         = 0.6,
    parameter real CS_PF       = 1.0,
    parameter real CF_PF       = 0.5,
    parameter real CT_PF       = 0.25,
    parameter real VTEST       = 0.5,
    parameter real CP_PF       = 0.26
);
    localparam real MID_NS  = 965.0;
    localparam real WAVE_NS = 0.5;
    localparam real PI      = 3.14159265358979323846;

    logic ph1 = 1'b0, ph2 = 1'b0, tst_en = 1'b0, thr_sel = 1'b0;
    real  vinp, vinn, voutp, voutn;

    jamsa_model #(.A0(A0), .SR_V_PER_US(SR_V_PER_US), .TAU_NS(TAU_NS), .VOS(VOS),
                  .VCM(VCM), .CS_PF(CS_PF), .CF_PF(CF_PF), .CT_PF(CT_PF),
                  .VTEST(VTEST), .CP_PF(CP_PF))
        dut (.ph1(ph1), .ph2(ph2), .tst_en(tst_en), .thr_sel(thr_sel),
             .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn));

    // differential input of period k
    function automatic real vin_of(input integer k);
        if (MODE == 1)
            return VSTEP * $sin(2.0 * PI * CYCLES * k / NSAMP);
        if (MODE == 0 && k == 6) return VSTEP;
        if (MODE == 0 && k == 7) return -VSTEP;
        return 0.0;
    endfunction

    integer k, n, periods;
    real    tp, tw, vod;

    always @* vod = voutp - voutn;

    initial begin
        vinp = VCM; vinn = VCM;
        periods = (MODE == 1) ? NSAMP : 8;
        for (k = 0; k < periods; k = k + 1) begin
            tp = $realtime;
            vinp = VCM + 0.5 * vin_of(k);
            vinn = VCM - 0.5 * vin_of(k);
            tst_en = (MODE == 2 && k >= 1);
            ph1 = 1'b1;
            #(970.0);
            ph1 = 1'b0;
            #(30.0);
            ph2 = 1'b1;
            if (MODE == 0 && k == 6)
                for (n = 0; n <= $rtoi((HOLD_NS - 5.0) / WAVE_NS); n = n + 1) begin
                    if (n > 0)
                        #(WAVE_NS);
                    tw = $realtime - tp - 1000.0;
                    $strobe("wave %.4f %.12e", tw, vod);
                    if (tw == MID_NS)
                        $strobe("mid %0d %.12e", k, vod);
                end
            else if (MODE == 1)
                #(MID_NS);
            else begin
                #(MID_NS);
                $strobe("mid %0d %.12e", k, vod);
                #(HOLD_NS - 5.0 - MID_NS);
            end
            if (MODE == 1)
                $strobe("sample %0d %.12e", k, vod);
            else
                $strobe("read %0d %.12e", k, vod);
            #(5.0);
            ph2 = 1'b0;
            #(30.0);
        end
        $display("done");
        $finish;
    end
endmodule
