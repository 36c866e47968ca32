//----------------------------------------------------------------------
// sg13g2_lgcp_1.sv  behavioural model of the kit's latch clock gate
//----------------------------------------------------------------------
// For Icarus only; synthesis and the flow take the kit's cell from its
// Liberty (clock_gating_integrated_cell "latch_posedge"): a latch open
// while CLK is low holds GATE, and GCLK = CLK and the latch. No delays,
// like the RTL around it. The latch has no reset, so it is unknown until
// CLK is first low, as in the kit's own Verilog model.
`timescale 1ns/1ps

module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic en_l;

    always_latch begin
        if (!CLK)
            en_l = GATE;
    end

    assign GCLK = CLK & en_l;

endmodule
