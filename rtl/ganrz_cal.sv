// Ganrz calibration sequencer. After reset it restores the gate to its DC level, samples the
// crest of the gate waveform, parks the gate at that crest and runs a 5-bit successive search,
// MSB first, on each cell's trim against the reference cell. It then brings the gate back to
// its DC level and raises done. Every step lasts eight clocks, and the end of a step, its
// decision and comp are registered a clock early, so the trim takes one mux a bit at the step end.
// Once done rises the clock of everything but the reset synchroniser is gated off, and every output
// holds until rst_n is asserted again.
`timescale 1ns / 1ps

module ganrz_cal #(
    parameter int CELLS = 8,
    parameter int BITS = 5,
    parameter int RESTORE_STEPS = 12,
    parameter int SAMPLE_STEPS = 4,
    parameter int PARK_STEPS = 8,
    parameter int UNPARK_STEPS = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic comp,                    // cell under test weaker than the reference
    output logic shunt,
    output logic bypass,
    output logic hold_reset,
    output logic sample,
    output logic hold,
    output logic park,
    output logic strobe,
    output logic [CELLS-1:0] select,
    output logic [CELLS*BITS-1:0] trim,
    output logic done
);

    typedef enum logic [2:0] {RESTORE, SAMPLE, PARK, SELECT, SEARCH, UNPARK, DONE} phase_t;

    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);
    localparam logic [CELLS*BITS-1:0] CELL_MSBS = {CELLS{MID_CODE}};

    phase_t phase;
    logic gated_clock;
    logic [1:0] reset_sync;
    logic [2:0] tick;
    logic [3:0] steps;
    logic running;
    logic step_end;
    logic last_step;
    logic decide;
    logic weaker;
    logic [CELLS-1:0] cell_mask;
    logic [BITS-1:0] bit_mask;
    logic [CELLS*BITS-1:0] trial_mask;
    logic [CELLS*BITS-1:0] next_mask;
    logic [CELLS*BITS-1:0] trim_flipped;
    logic shunt_n, bypass_n, hold_reset_n;

    wire reset_n = reset_sync[1];
    wire search_ending = phase == SEARCH && tick == 3'd6;

    // Outputs that are high in reset are kept inverted, in flip-flops that reset low. The kit's set
    // flip-flop takes 0.4 ns longer from clock to Q at the slow corner, which the outputs cannot spare
    // behind the clock gate.
    assign trim = trim_flipped ^ CELL_MSBS;
    assign shunt = !shunt_n;
    assign bypass = !bypass_n;
    assign hold_reset = !hold_reset_n;

    // trial bit, and the next one lower in the same cell or at the MSB of the next cell
    always_comb
        for (int index = 0; index < CELLS; index++)
            trial_mask[index * BITS +: BITS] = cell_mask[index] ? bit_mask : '0;
    assign next_mask = trial_mask >> 1 & ~CELL_MSBS | trial_mask << (2 * BITS - 1) & CELL_MSBS;

    // reset released synchronously to the free-running clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    // clock gate
    // The gate closes after the edge that registers done, so every output has its final value. An
    // asserted rst_n clears done asynchronously through the synchroniser, and the gate opens again
    // at the next low phase of clk.
    ganrz_clock_gate clock_gate (.clk, .enable(!done), .gated_clk(gated_clock));

    // phase sequencing
    // running stops the sequencer at DONE. We keep it as its own flip-flop because phase != DONE,
    // decoded from the one-hot state that synthesis chooses, was the slowest path at the slow corner.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= RESTORE;
            running <= 1'b1;
            tick <= '0;
            steps <= '0;
            step_end <= 1'b0;
            last_step <= 1'b0;
        end else if (running) begin
            tick <= tick + 3'd1;

            // step end and last step, one clock ahead
            step_end <= tick == 3'd6;
            case (phase)
                RESTORE: last_step <= steps == RESTORE_STEPS - 1;
                SAMPLE: last_step <= steps == SAMPLE_STEPS - 1;
                PARK: last_step <= steps == PARK_STEPS - 1;
                SEARCH: last_step <= bit_mask[0];
                UNPARK: last_step <= steps == UNPARK_STEPS - 1;
                default: last_step <= 1'b1;
            endcase

            if (step_end) begin
                steps <= last_step ? '0 : steps + 4'd1;
                if (last_step)
                    case (phase)
                        RESTORE: phase <= SAMPLE;
                        SAMPLE: phase <= PARK;
                        PARK: phase <= SELECT;
                        SELECT: phase <= SEARCH;
                        SEARCH:
                            if (cell_mask[CELLS-1]) phase <= UNPARK;
                            else phase <= SELECT;
                        UNPARK: begin
                            phase <= DONE;
                            running <= 1'b0;
                        end
                        default: ;
                    endcase
            end
        end
    end

    // successive search, one-hot cell and bit
    // The search starts from its reset state at cell 0's MSB, so the park step loads nothing.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            decide <= 1'b0;
            weaker <= 1'b0;
            cell_mask <= CELLS'(1);
            bit_mask <= MID_CODE;
            trim_flipped <= '0;
        end else begin
            // comp is captured three clocks after the strobe rises and used a clock later, so the
            // port drives one flip-flop instead of the forty trim bits.
            decide <= search_ending;
            if (search_ending) weaker <= comp;

            // keep the trial bit while the cell is still weaker, then try the next one
            if (decide) begin
                trim_flipped <= ((weaker ? trim : trim & ~trial_mask) | next_mask) ^ CELL_MSBS;
                bit_mask <= {bit_mask[0], bit_mask[BITS-1:1]};
                if (bit_mask[0]) cell_mask <= cell_mask << 1;
            end
        end
    end

    // registered controls
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            shunt_n <= 1'b0;
            bypass_n <= 1'b0;
            hold_reset_n <= 1'b0;
            sample <= 1'b0;
            hold <= 1'b0;
            park <= 1'b0;
            strobe <= 1'b0;
            select <= '0;
            done <= 1'b0;
        end else begin
            shunt_n <= phase == SAMPLE || phase == DONE;
            bypass_n <= phase != RESTORE && phase != UNPARK;
            hold_reset_n <= phase != RESTORE;
            sample <= phase == SAMPLE;
            hold <= phase == PARK || phase == SELECT || phase == SEARCH;
            park <= phase == PARK || phase == SELECT || phase == SEARCH || phase == UNPARK;
            strobe <= phase == SEARCH && tick >= 3'd3 && tick != 3'd7;
            select <= phase == SELECT || phase == SEARCH ? cell_mask : '0;
            done <= phase == DONE;
        end
    end

endmodule
