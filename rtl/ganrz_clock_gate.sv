// Latch-based clock gate: the kit's integrated clock-gating cell in synthesis, its behaviour elsewhere
`timescale 1ns / 1ps

module ganrz_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    // Instantiated, because Yosys does not reliably map a latch and an AND onto dlclkp
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
