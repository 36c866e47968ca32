//----------------------------------------------------------------------
// jamsa_model_standin.sv  stand-in for the stage model, same ports
//----------------------------------------------------------------------
// Used by the logic bench only while model/jamsa.sv is absent (the bench's
// runner prints which one it compiled). Ideal charge transfer, no slew,
// no settling:
//   ph1: outputs at VCM (Cf emptied)
//   rise of ph2: vod = (Cs/Cf)(vinp - vinn) + VOS, plus VTEST when tst_en
//   (test charge injected this period); held until the next ph1
// VTEST is the test output itself here; the other parameters are carried
// for the port list's sake.
`timescale 1ns/1ps

module jamsa_model #(
    parameter real A0          = 1e4,
    parameter real SR_V_PER_US = 100.0,
    parameter real TAU_NS      = 20.0,
    parameter real VOS         = 0.0,
    parameter real VCM         = 0.6,
    parameter real CS_PF       = 1.0,
    parameter real CF_PF       = 0.5,
    parameter real CT_PF       = 0.125,
    parameter real VTEST       = 0.5
) (
    input  logic ph1,
    input  logic ph2,
    input  logic tst_en,
    input  logic thr_sel,
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn
);

    real vod = 0.0;

    always @(posedge ph1) vod = 0.0;

    always @(posedge ph2)
        vod = (CS_PF / CF_PF) * (vinp - vinn) + VOS + (tst_en ? VTEST : 0.0);

    assign voutp = VCM + 0.5 * vod;
    assign voutn = VCM - 0.5 * vod;

endmodule
