// Ganrz element selector. It turns the modulator's level (0 to 8) into the eight cells' data, one
// clock later, on the free-running clock. With shape high two interleaved pointer shapers, one for
// even and one for odd samples, each turn on the level's cells forward from their pointer on their
// own even steps and backward from it on their odd steps, which shapes every cell's usage error by
// 1 + z^-2 and puts its zero at f_s/4. With shape low the state is held at zero, where the same
// logic gives the thermometer code.
`timescale 1ns / 1ps

module ganrz_select (
    input  logic clk,
    input  logic rst_n,
    input  logic shape,                   // static: 0 thermometer, 1 mismatch shaping
    input  logic [3:0] level,             // 0 to 8, higher values taken as 8
    output logic [7:0] d                  // d[k] high turns cell k on
);

    logic [1:0] reset_sync;
    logic [2:0] pointer, waiting_pointer;
    logic phase, waiting_phase;
    logic [2:0] advance;
    logic [7:0] chosen;

    wire reset_n = reset_sync[1];

    // reset released synchronously to the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    // A path's pointer is held complemented while its phase is odd. Both steps then update it the
    // same way, p' = ~(p + L), so the phase stays out of the adder, and the cell at place j of a step
    // is a fixed function of pointer and phase.
    assign advance = level[3] ? 3'd0 : level[2:0];

    // cell k is on when its place in the step lies below the level
    // Forward from pointer p it is k - p. Backward from the true pointer ~p it is ~p - 1 - k, which
    // is 6 - k - p.
    genvar position;
    for (position = 0; position < 8; position++) begin : places
        localparam logic [2:0] FORWARD = position;
        localparam logic [2:0] BACKWARD = (14 - position) % 8;
        wire [2:0] place = (phase ? BACKWARD : FORWARD) - pointer;
        assign chosen[position] = level > {1'b0, place};
    end

    // The acting path's pointer and phase sit in one pair of registers and swap with the waiting
    // path's pair every sample, so no path bit selects between them. A sample taken with shape low
    // still uses the state it finds and clears it for the next, so the data need no mode mux.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pointer <= '0;
            phase <= 1'b0;
            waiting_pointer <= '0;
            waiting_phase <= 1'b0;
            d <= '0;
        end else begin
            d <= chosen;
            pointer <= shape ? waiting_pointer : '0;
            phase <= shape & waiting_phase;
            waiting_pointer <= shape ? ~(pointer + advance) : '0;
            waiting_phase <= shape & !phase;
        end

endmodule
