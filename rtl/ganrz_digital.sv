// Ganrz digital top: calibration sequencer and element selector on one clock and reset
`timescale 1ns / 1ps

module ganrz_digital (
    input  logic clk,
    input  logic rst_n,
    input  logic comp,
    input  logic shape,
    input  logic [3:0] level,
    output logic shunt,
    output logic bypass,
    output logic hold_reset,
    output logic sample,
    output logic hold,
    output logic park,
    output logic strobe,
    output logic [7:0] select,
    output logic [39:0] trim,
    output logic done,
    output logic [7:0] d
);

    logic selector_clock;

    // The selector's flip-flops hang off a clock buffer of their own. Straight on the port they made
    // it drive 21 clock pins instead of 3, and the slower edge at the clock gate put the sequencer's
    // outputs up to 0.27 ns past their output delay at the slow corner.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_8 selector_clock_buffer (.A(clk), .X(selector_clock));
`else
    assign selector_clock = clk;
`endif

    ganrz_cal sequencer (
        .clk, .rst_n, .comp, .shunt, .bypass, .hold_reset, .sample, .hold, .park, .strobe, .select,
        .trim, .done
    );

    // Kept as its own module through synthesis, so that the flow can sum the selector's own cells
    // for its power and area. Flattened, Yosys also merged the two identical reset synchronisers.
    (* keep_hierarchy *)
    ganrz_select selector (.clk(selector_clock), .rst_n, .shape, .level, .d);

endmodule
