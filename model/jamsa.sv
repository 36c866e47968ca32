//-----------------------------------------------------------------------------
// jamsa.sv  Real-number model of the switched-capacitor gain-of-2 stage
//-----------------------------------------------------------------------------
// One period (architecture, "Timing" and "Signal path"):
//   ph1 (sample, reset): Cs samples vin - vcm; summing nodes and outputs sit
//       at vcm, so Cf starts empty. The charge is frozen when ph1 falls.
//   ph2 (hold): Cs bottom plates go to vcm and the charge moves onto Cf:
//
//       vod_ideal = (Cs/Cf) (vinp - vinn)                  (normal)
//       vod_ideal = 2 (Ct/Cf) VTEST                        (tst_en high)
//
//       beta      = Cf / (Cf + Cs + Ct + Cp)
//       vod_final = vod_ideal A0 beta / (1 + A0 beta) + VOS
//
//   reached from vod = 0 at the slew rate SR until the error is SR tau,
//   then as a first-order settling with time constant tau:
//
//       dvod/dt = sign(e) min(SR, |e|/tau),   e = vod_final - vod
//
//   Between ph1 and ph2, and from the fall of ph2 to the next ph1, the
//   outputs hold. voutp = VCM + vod/2, voutn = VCM - vod/2.
// Self-test (architecture, "Self-test"): tst_en keeps Cs on vcm and arms
// Ct, whose p side sits on tstp in ph1 and tstn in ph2 (the n side the
// other way round): the differential test charge is 2 Ct VTEST, with VTEST
// = tstp - tstn. thr_sel only selects the comparator's threshold, outside
// this model; it is carried for the benches that read it.
// Every value here is differential. The model bench sets A0 (the OTA's
// gain between the QFG corner and its dominant pole), SR, TAU_NS, VOS and
// the capacitances from the block runs of each corner.
//-----------------------------------------------------------------------------
`timescale 1ns/1ps

module jamsa_model #(
    // defaults: the model bench's figures at tt on the extracted OTA core
    parameter real A0          = 2.04e3, // OTA differential gain, 66.2 dB
    parameter real SR_V_PER_US = 7.8,    // differential output slew rate
    parameter real TAU_NS      = 50.0,   // closed-loop settling time constant
    parameter real VOS         = 0.0,    // differential output offset, V
    parameter real VCM         = 0.6,    // common-mode reference, V (tt)
    // switched-capacitor network, cells/scnet.spice: Cs two cap_cmim units
    // of 18.2 x 18.2 um, Cf one unit, Ct one unit of 12.87 x 12.87 um
    parameter real CS_PF       = 1.0,
    parameter real CF_PF       = 0.5,
    parameter real CT_PF       = 0.25,
    // test level tstp - tstn of a healthy stage, architecture "Self-test":
    // test output 2 (Ct/Cf) VTEST = 0.5 V
    parameter real VTEST       = 0.5,
    // rest of each summing node: OTA input, switches, wiring (tt: 0.26 pF)
    parameter real CP_PF       = 0.26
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

    // time step of the hold-phase output, ns
    localparam real STEP_NS = 0.5;

    localparam real BETA  = CF_PF / (CF_PF + CS_PF + CT_PF + CP_PF);
    localparam real LOOP  = A0 * BETA;
    localparam real CLOSE = LOOP / (1.0 + LOOP);
    localparam real SR    = SR_V_PER_US * 1.0e-3;   // V per ns

    real vs;       // differential charge frozen in ph1, as volts on Cs
    real vt;       // differential test charge, as volts on Ct
    real vfinal;   // where this hold phase settles
    real t0;       // ph2 rise
    real vod;      // differential output

    // ideal charge transfer of the sampled charge
    function automatic real ideal(input real vsamp, input real vtest);
        return (CS_PF / CF_PF) * vsamp + 2.0 * (CT_PF / CF_PF) * vtest;
    endfunction

    // slew-limited first-order response from 0 towards vf, t ns into ph2
    function automatic real response(input real vf, input real t);
        real e0, knee, tslew, sgn;
        e0   = vf;                        // every hold phase starts at vcm
        sgn  = (e0 < 0.0) ? -1.0 : 1.0;
        knee = SR * TAU_NS;               // error at which slewing ends
        if (t <= 0.0)
            return 0.0;
        if (sgn * e0 > knee) begin
            tslew = (sgn * e0 - knee) / SR;
            if (t < tslew)
                return sgn * SR * t;
            return vf - sgn * knee * $exp(-(t - tslew) / TAU_NS);
        end
        return vf - e0 * $exp(-t / TAU_NS);
    endfunction

    initial begin
        vs = 0.0; vt = 0.0; vfinal = 0.0; t0 = 0.0; vod = 0.0;
    end

    // ph1: sample (the charge is frozen as ph1 falls), outputs at vcm
    always @(negedge ph1) begin
        vs = tst_en ? 0.0 : (vinp - vinn);
        vt = tst_en ? VTEST : 0.0;
    end

    always @(posedge ph1) vod = 0.0;

    // ph2: charge transfer with slew and settling; the output moves every
    // STEP_NS in ph2 and is taken exactly as ph2 falls, then holds
    always @(posedge ph2) begin
        t0     = $realtime;
        vfinal = ideal(vs, vt) * CLOSE + VOS;
        vod    = 0.0;
    end

    always #(STEP_NS) if (ph2 === 1'b1) vod = response(vfinal, $realtime - t0);

    always @(negedge ph2) vod = response(vfinal, $realtime - t0);

    always @* begin
        voutp = VCM + 0.5 * vod;
        voutn = VCM - 0.5 * vod;
    end

endmodule
