// Ganrz element selector. It turns the modulator's level (0 to 8) into the eight cells' data, one
// clock later, on the free-running clock. With shape low it sends the thermometer code. With shape
// high two interleaved pointer shapers, one for even and one for odd samples, each turn on the level's
// cells forward from their pointer on their own even steps and backward from it on their odd steps,
// which shapes every cell's usage error by 1 + z^-2 and puts its zero at f_s/4.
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
    logic [2:0] acting_pointer;
    logic acting_phase;
    logic [3:0] count;
    logic [7:0] word, reversed, chosen;
    logic [15:0] doubled;

    wire reset_n = reset_sync[1];

    // reset released synchronously to the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    // With shape low the state reads as zero, so the rotator passes the thermometer word unchanged
    // and no mode mux is needed ahead of the data flops.
    assign acting_pointer = shape ? pointer : '0;
    assign acting_phase = shape & phase;

    // thermometer word, bit-reversed on odd steps
    // The reversed word rotated to the pointer gives the cells just behind it, so the phase is chosen
    // ahead of the rotator and the pointer needs no subtraction before it.
    assign count = level > 4'd8 ? 4'd8 : level;
    assign word = 8'((9'd1 << count) - 9'd1);
    always_comb
        for (int bit_index = 0; bit_index < 8; bit_index++)
            reversed[bit_index] = word[7 - bit_index];
    assign chosen = acting_phase ? reversed : word;

    // rotate left by the pointer
    assign doubled = {chosen, chosen} << acting_pointer;

    // The acting path's pointer and phase sit in one pair of registers and swap with the waiting
    // path's pair every sample, so no path bit selects between them.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pointer <= '0;
            phase <= 1'b0;
            waiting_pointer <= '0;
            waiting_phase <= 1'b0;
            d <= '0;
        end else begin
            d <= doubled[15:8];
            pointer <= shape ? waiting_pointer : '0;
            phase <= shape & waiting_phase;
            if (!shape) waiting_pointer <= '0;
            else if (acting_phase) waiting_pointer <= acting_pointer - count[2:0];
            else waiting_pointer <= acting_pointer + count[2:0];
            waiting_phase <= shape & !acting_phase;
        end

endmodule
