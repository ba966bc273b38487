// Self-checking testbench of ganrz_cal around a model of the cells, the reference and the comparator
`timescale 1ns / 1ps

module ganrz_cal_tb;

    localparam int CELLS = 8;
    localparam int BITS = 5;
    localparam int MID_CODE = 1 << (BITS - 1);
    localparam int TOP_CODE = (1 << BITS) - 1;
    localparam real PERIOD = 4.0;
    localparam int STEP = 8;

    // steps of each phase
    localparam int RESTORE_STEPS = 12;
    localparam int SAMPLE_STEPS = 4;
    localparam int PARK_STEPS = 8;
    localparam int CELL_STEPS = 1 + BITS;
    localparam int UNPARK_STEPS = 12;
    localparam int SEARCH_START = RESTORE_STEPS + SAMPLE_STEPS + PARK_STEPS;
    localparam int UNPARK_START = SEARCH_START + CELLS * CELL_STEPS;
    localparam int TOTAL_STEPS = UNPARK_START + UNPARK_STEPS;

    // The first step starts at the third clock edge after rst_n rises: two edges pass the reset
    // synchroniser, and the controls are registered once more. The trim register is not, so a trial
    // bit leads the controls of its step by one clock.
    localparam int LATENCY = 3;
    localparam int DONE_EDGE = TOTAL_STEPS * STEP + LATENCY;
    localparam int TIMEOUT = DONE_EDGE + 100;
    localparam int SETTLED_CLOCKS = 40;
    localparam int HELD_CLOCKS = 256;

    localparam int SEEDS = 8;
    localparam int RANGE_CASE = SEEDS;

    // check identities, each reported once a run
    localparam int CHECK_UNKNOWN = 0;
    localparam int CHECK_SHUNT = 1;
    localparam int CHECK_BYPASS = 2;
    localparam int CHECK_HOLD_RESET = 3;
    localparam int CHECK_SAMPLE = 4;
    localparam int CHECK_HOLD = 5;
    localparam int CHECK_PARK = 6;
    localparam int CHECK_DONE = 7;
    localparam int CHECK_SELECT_ONE_HOT = 8;
    localparam int CHECK_SELECT_OUTSIDE = 9;
    localparam int CHECK_SELECT_CELL = 10;
    localparam int CHECK_STROBE_WINDOW = 11;
    localparam int CHECK_STROBE_COUNT = 12;
    localparam int CHECK_STROBE_SELECT = 13;
    localparam int CHECK_TRIM = 14;
    localparam int CHECK_SEQUENCE = 15;
    localparam int CHECK_DONE_TIME = 16;
    localparam int CHECK_RESET_CLEAR = 17;
    localparam int CHECK_HELD = 18;
    localparam int CHECK_GATED_CLOCK = 19;
    localparam int CHECK_CLOCK_GLITCH = 20;
    localparam int CHECK_CODE = 21;
    localparam int CHECKS = CHECK_CODE + CELLS;

    typedef enum {RESET, RESTORE, SAMPLE, PARK, SELECT, SEARCH, UNPARK, DONE} phase_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp = 1'bx;
    logic shunt, bypass, hold_reset, sample, hold, park, strobe, done;
    logic [CELLS-1:0] select;
    logic [CELLS*BITS-1:0] trim;

    ganrz_cal dut (
        .clk, .rst_n, .comp,
        .shunt, .bypass, .hold_reset, .sample, .hold, .park, .strobe, .select, .trim, .done
    );

    always #(PERIOD / 2) clk = ~clk;

    // clock edges since the reset release
    int edges = 0;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else edges <= edges + 1;

    // failure reports
    int failures = 0;
    bit flagged [CHECKS];
    string run_label = "power-up";

    // The sequencer's flops run on its gated clock. Every edge of it must be an edge of clk in the
    // same direction, so a high pulse is never cut short or started late.
    int gated_edges = 0;
    wire [CELLS*BITS+CELLS+7:0] all_outputs = {shunt, bypass, hold_reset, sample, hold, park, strobe, done, select, trim};
    real clock_fall = 0.0;

    always @(negedge clk) clock_fall = $realtime;

    always @(posedge dut.gated_clock) begin
        gated_edges++;
        if (clk !== 1'b1 || $realtime - clock_fall > PERIOD / 2 + 0.001)
            report(CHECK_CLOCK_GLITCH, $sformatf("gated clock rose %.3f ns after clk fell, clk = %b", $realtime - clock_fall, clk));
    end

    always @(negedge dut.gated_clock)
        if (clk !== 1'b0)
            report(CHECK_CLOCK_GLITCH, $sformatf("gated clock fell at %.3f ns with clk high", $realtime));

    // cell and comparator model, strengths in LSB
    real offset [CELLS];
    real gain [CELLS];
    real reference;

    function automatic bit weaker(int cell_index, int code);
        return offset[cell_index] + gain[cell_index] * code < reference;
    endfunction

    // largest code at which the cell is still weaker than the reference, or 0
    function automatic int ideal_code(int cell_index);
        int code = 0;
        for (int trial = 0; trial <= TOP_CODE; trial++)
            if (weaker(cell_index, trial)) code = trial;
        return code;
    endfunction

    // code after a number of decisions, with the next trial bit set
    function automatic int search_code(int cell_index, int decisions);
        int code = 0;
        for (int decision = 0; decision < decisions; decision++) begin
            int trial_bit = 1 << (BITS - 1 - decision);
            if (weaker(cell_index, code | trial_bit)) code = code | trial_bit;
        end
        if (decisions < BITS) code = code | (1 << (BITS - 1 - decisions));
        return code;
    endfunction

    // The comparator decides shortly after the strobe rises and holds its result, like the SR latch.
    // It starts unknown, so the sequencer must not use it before the first strobe.
    always @(posedge strobe) begin
        #0.1;
        if ($countones(select) != 1 || $isunknown(select)) begin
            report(CHECK_STROBE_SELECT, $sformatf("strobe at clock %0d with select = %b", edges, select));
            comp <= #0.9 1'bx;
        end else begin
            comp <= #0.9 weaker($clog2(select), trim[$clog2(select) * BITS +: BITS]);
        end
    end

    task automatic report(int check, string message);
        if (!flagged[check]) begin
            flagged[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s", run_label, message);
        end
    endtask

    task automatic compare(int check, string name, logic [63:0] actual, logic [63:0] expected, int t);
        if (actual !== expected)
            report(check, $sformatf("%s = %0h at clock %0d, expected %0h (%s)",
                                    name, actual, t + LATENCY, expected, phase_name(phase_at(t))));
    endtask

    // expected timeline, t clocks after the first step starts
    function automatic phase_t phase_at(int t);
        int steps;
        if (t < 0) return RESET;
        steps = t / STEP;
        if (steps < RESTORE_STEPS) return RESTORE;
        if (steps < RESTORE_STEPS + SAMPLE_STEPS) return SAMPLE;
        if (steps < SEARCH_START) return PARK;
        if (steps < UNPARK_START) begin
            if ((steps - SEARCH_START) % CELL_STEPS == 0) return SELECT;
            return SEARCH;
        end
        if (steps < TOTAL_STEPS) return UNPARK;
        return DONE;
    endfunction

    function automatic string phase_name(phase_t phase);
        return phase.name();
    endfunction

    function automatic int cell_at(int t);
        return (t / STEP - SEARCH_START) / CELL_STEPS;
    endfunction

    // trim code of a cell once the sequencer has run a number of clocks
    function automatic int expected_code(int cell_index, int clocks);
        int steps, current, position;
        if (clocks < 0) return MID_CODE;
        steps = clocks / STEP;
        if (steps < SEARCH_START) return MID_CODE;
        if (steps >= UNPARK_START) return search_code(cell_index, BITS);
        current = (steps - SEARCH_START) / CELL_STEPS;
        position = (steps - SEARCH_START) % CELL_STEPS;
        if (cell_index < current) return search_code(cell_index, BITS);
        if (cell_index > current) return MID_CODE;
        return search_code(cell_index, position == 0 ? 0 : position - 1);
    endfunction

    // phase segments decoded from the outputs
    localparam int SEGMENT_RESTORE = 0;
    localparam int SEGMENT_SAMPLE = 1;
    localparam int SEGMENT_PARK = 2;
    localparam int SEGMENT_CELL = 10;
    localparam int SEGMENT_UNPARK = 20;
    localparam int SEGMENT_DONE = 21;
    localparam int SEGMENT_OTHER = -1;
    localparam int MAX_SEGMENTS = 64;

    int segment_label [MAX_SEGMENTS];
    int segment_length [MAX_SEGMENTS];
    int segments = 0;

    function automatic int decode_segment();
        if (done === 1'b1) return SEGMENT_DONE;
        if (hold_reset === 1'b1) return SEGMENT_RESTORE;
        if (sample === 1'b1) return SEGMENT_SAMPLE;
        if (park === 1'b1 && hold === 1'b1 && select === '0) return SEGMENT_PARK;
        if (park === 1'b1 && hold === 1'b1 && $countones(select) == 1) return SEGMENT_CELL + $clog2(select);
        if (park === 1'b1 && hold === 1'b0) return SEGMENT_UNPARK;
        return SEGMENT_OTHER;
    endfunction

    function automatic string segment_name(int label);
        if (label == SEGMENT_RESTORE) return "restore";
        if (label == SEGMENT_SAMPLE) return "sample";
        if (label == SEGMENT_PARK) return "park";
        if (label >= SEGMENT_CELL && label < SEGMENT_CELL + CELLS) return $sformatf("cell%0d", label - SEGMENT_CELL);
        if (label == SEGMENT_UNPARK) return "unpark";
        if (label == SEGMENT_DONE) return "done";
        return "other";
    endfunction

    task automatic record_segment(int label);
        if (segments > 0 && segment_label[segments - 1] == label) begin
            segment_length[segments - 1]++;
        end else if (segments < MAX_SEGMENTS) begin
            segment_label[segments] = label;
            segment_length[segments] = 1;
            segments++;
        end
    endtask

    function automatic int expected_length(int index);
        if (index == 0) return RESTORE_STEPS * STEP;
        if (index == 1) return SAMPLE_STEPS * STEP;
        if (index == 2) return PARK_STEPS * STEP;
        if (index < 3 + CELLS) return CELL_STEPS * STEP;
        return UNPARK_STEPS * STEP;
    endfunction

    function automatic int expected_label(int index);
        if (index == 0) return SEGMENT_RESTORE;
        if (index == 1) return SEGMENT_SAMPLE;
        if (index == 2) return SEGMENT_PARK;
        if (index < 3 + CELLS) return SEGMENT_CELL + index - 3;
        if (index == 3 + CELLS) return SEGMENT_UNPARK;
        return SEGMENT_DONE;
    endfunction

    task automatic check_sequence();
        string found = "";
        bit good = segments == 5 + CELLS;
        for (int index = 0; index < segments; index++) begin
            found = {found, $sformatf(" %s %0d", segment_name(segment_label[index]), segment_length[index])};
            if (index < 5 + CELLS && segment_label[index] != expected_label(index)) good = 0;
            if (index < 4 + CELLS && segment_length[index] != expected_length(index)) good = 0;
        end
        if (!good)
            report(CHECK_SEQUENCE, $sformatf("phases in clocks:%s; expected restore %0d, sample %0d, park %0d, %0d per cell, unpark %0d, done",
                                             found, expected_length(0), expected_length(1), expected_length(2),
                                             expected_length(3), expected_length(3 + CELLS)));
    endtask

    // per-clock checks
    bit checking = 0;
    bit recording = 0;
    bit done_seen = 0;
    bit strobe_before = 0;
    int strobes = 0;

    task automatic check_codes();
        for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
            int code = trim[cell_index * BITS +: BITS];
            if (code != ideal_code(cell_index))
                report(CHECK_CODE + cell_index, $sformatf("cell %0d ends at code %0d, the ideal search gives %0d",
                                                    cell_index, code, ideal_code(cell_index)));
        end
    endtask

    task automatic check_clock();
        int t = edges - LATENCY;
        phase_t phase = phase_at(t);
        bit searching = phase == SELECT || phase == SEARCH;
        bit parked = searching || phase == PARK;
        logic [CELLS-1:0] expected_select = searching ? CELLS'(1) << cell_at(t) : '0;
        logic [CELLS*BITS-1:0] expected_trim;

        // Icarus 13 returned 1 from $isunknown on this concatenation here with every bit known, so the
        // reduction XOR is used, which is unknown when any bit is X or Z
        if (^{shunt, bypass, hold_reset, sample, hold, park, strobe, select, trim, done} === 1'bx)
            report(CHECK_UNKNOWN, $sformatf("unknown output at clock %0d: shunt %b bypass %b hold_reset %b sample %b hold %b park %b strobe %b select %b done %b trim %h",
                                            edges, shunt, bypass, hold_reset, sample, hold, park, strobe, select, done, trim));

        // controls
        compare(CHECK_SHUNT, "shunt", shunt, phase != SAMPLE && phase != DONE, t);
        compare(CHECK_BYPASS, "bypass", bypass, phase == RESET || phase == RESTORE || phase == UNPARK, t);
        compare(CHECK_HOLD_RESET, "hold_reset", hold_reset, phase == RESET || phase == RESTORE, t);
        compare(CHECK_SAMPLE, "sample", sample, phase == SAMPLE, t);
        compare(CHECK_HOLD, "hold", hold, parked, t);
        compare(CHECK_PARK, "park", park, parked || phase == UNPARK, t);
        compare(CHECK_DONE, "done", done, phase == DONE, t);

        // one cell at a time, and only while it is searched
        if ($countones(select) > 1)
            report(CHECK_SELECT_ONE_HOT, $sformatf("select = %b at clock %0d", select, edges));
        if (!searching && select !== '0)
            report(CHECK_SELECT_OUTSIDE, $sformatf("select = %b at clock %0d (%s)", select, edges, phase_name(phase)));
        else compare(CHECK_SELECT_CELL, "select", select, expected_select, t);

        // strobe in the second half of the trial bit's step, once a step
        if (strobe === 1'b1 && !(phase_at(t + 1) == SEARCH && (t + 1) % STEP >= STEP / 2))
            report(CHECK_STROBE_WINDOW, $sformatf("strobe at clock %0d, %0d clocks into a %s step",
                                                  edges, (t + 1) % STEP, phase_name(phase_at(t + 1))));
        if (strobe === 1'b1 && !strobe_before) strobes++;
        strobe_before = strobe === 1'b1;
        if (phase_at(t + 1) == SEARCH && (t + 1) % STEP == STEP - 1) begin
            if (strobes != 1)
                report(CHECK_STROBE_COUNT, $sformatf("%0d strobes in the search step ending at clock %0d", strobes, edges));
            strobes = 0;
        end

        // trims at every clock
        for (int cell_index = 0; cell_index < CELLS; cell_index++)
            expected_trim[cell_index * BITS +: BITS] = BITS'(expected_code(cell_index, t + 1));
        if (trim !== expected_trim)
            report(CHECK_TRIM, $sformatf("trim = %h at clock %0d, expected %h (%s)", trim, edges, expected_trim, phase_name(phase)));

        // end of calibration
        if (done === 1'b1 && !done_seen) begin
            done_seen = 1;
            if (edges != DONE_EDGE)
                report(CHECK_DONE_TIME, $sformatf("done rose %0d clocks after the reset release, expected %0d", edges, DONE_EDGE));
            check_codes();
        end
        if (recording && t >= 0) record_segment(decode_segment());
    endtask

    always @(negedge clk) if (checking) check_clock();

    // runs
    task automatic draw_model(int seed);
        int state = seed;
        reference = MID_CODE + $dist_normal(state, 0, 200) / 100.0;
        for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
            offset[cell_index] = $dist_normal(state, 0, 400) / 100.0;
            gain[cell_index] = 1.0 + $dist_normal(state, 0, 300) / 10000.0;
        end
    endtask

    // cells past both ends of the trim range and a few near a decision
    task automatic draw_range_case();
        reference = MID_CODE + 0.35;
        offset[0] = -25.0;
        offset[1] = 25.0;
        offset[2] = 16.2;
        offset[3] = -15.4;
        offset[4] = 0.3;
        offset[5] = -0.3;
        offset[6] = 8.1;
        offset[7] = -8.45;
        for (int cell_index = 0; cell_index < CELLS; cell_index++) gain[cell_index] = 1.0 + 0.004 * (cell_index - 4);
    endtask

    task automatic start_run(string label);
        run_label = label;
        for (int check = 0; check < CHECKS; check++) flagged[check] = 0;
        segments = 0;
    endtask

    task automatic assert_reset(real delay = 1.3);
        @(posedge clk);
        #(delay) rst_n = 1'b0;
        checking = 1;
        recording = 0;
        done_seen = 0;
        strobes = 0;
        strobe_before = 0;
        #0.5;
        if (hold_reset !== 1'b1 || shunt !== 1'b1 || bypass !== 1'b1 || park !== 1'b0 || hold !== 1'b0 ||
            strobe !== 1'b0 || select !== '0 || done !== 1'b0 || trim !== {CELLS{BITS'(MID_CODE)}})
            report(CHECK_RESET_CLEAR, $sformatf("outputs not cleared by rst_n: shunt %b bypass %b hold_reset %b park %b hold %b strobe %b select %b done %b trim %h",
                                                shunt, bypass, hold_reset, park, hold, strobe, select, done, trim));
        repeat (3) @(posedge clk);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #1 rst_n = 1'b1;
        recording = 1;
    endtask

    // every output held, and no edge of the gated clock, long after done
    task automatic check_held();
        logic [CELLS*BITS+CELLS+7:0] outputs = all_outputs;
        int held_edges = gated_edges;
        for (int clock = 0; clock < HELD_CLOCKS; clock++) begin
            @(negedge clk);
            if (all_outputs !== outputs)
                report(CHECK_HELD, $sformatf("outputs moved %0d clocks after done: shunt %b bypass %b hold_reset %b sample %b hold %b park %b strobe %b done %b select %b trim %h",
                                             clock + 1, shunt, bypass, hold_reset, sample, hold, park, strobe, done, select, trim));
        end
        if (gated_edges != held_edges)
            report(CHECK_GATED_CLOCK, $sformatf("%0d edges of the gated clock in the %0d clocks after done",
                                                gated_edges - held_edges, HELD_CLOCKS));
    endtask

    task automatic finish_run();
        while (done !== 1'b1 && edges < TIMEOUT) @(negedge clk);
        if (done !== 1'b1) report(CHECK_DONE_TIME, $sformatf("done still low %0d clocks after the reset release", edges));
        check_held();
        repeat (SETTLED_CLOCKS) @(negedge clk);
        check_codes();
        recording = 0;
        check_sequence();
    endtask

    task automatic run_case(int index);
        int seed = 1000 + 37 * index;
        int abort_edge = LATENCY + SEARCH_START * STEP + 5 + (index * 53) % ((UNPARK_START - SEARCH_START) * STEP - 10);
        string name;

        if (index == RANGE_CASE) name = "range case";
        else name = $sformatf("seed %0d", seed);

        start_run({name, ", full run"});
        assert_reset();
        if (index == RANGE_CASE) draw_range_case();
        else draw_model(seed);
        release_reset();
        finish_run();

        // reset asserted in the low half of the clock, with the gate's latch open
        start_run({name, ", full run after done"});
        assert_reset(3.1);
        release_reset();
        finish_run();

        start_run({name, ", reset in the search"});
        assert_reset();
        release_reset();
        while (edges < abort_edge) @(negedge clk);
        assert_reset();
        start_run({name, $sformatf(", restart after a reset at clock %0d", abort_edge)});
        release_reset();
        finish_run();
    endtask

    initial begin
        // a few clocks with the state unknown, as at power-up
        repeat (4) @(posedge clk);
        for (int index = 0; index <= RANGE_CASE; index++) run_case(index);
        $display("runs = %0d, calibration = %0d clocks (%.3f us)", 4 * (RANGE_CASE + 1), DONE_EDGE, DONE_EDGE * PERIOD / 1000.0);
        $display("failures = %0d", failures);
        $display("logic bench finished");
        $finish;
    end

endmodule
