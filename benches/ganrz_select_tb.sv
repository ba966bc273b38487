// Self-checking testbench of ganrz_select on the recorded level sequences
`timescale 1ns / 1ps

module ganrz_select_tb;

    localparam int CELLS = 8;
    localparam int TOP_LEVEL = CELLS;
    localparam real PERIOD = 4.0;
    localparam int SYNC_CLOCKS = 2;

    // Each cell's usage error, in eighths of a cell, summed over its path's steps with alternating sign,
    // stays within 7 for the pointer algorithm. Plain data-weighted averaging in a path breaks it.
    localparam int SUM_BOUND = 7;

    localparam int SEQUENCES = 5;
    string names [SEQUENCES] = '{"reset", "tone", "random", "runs", "toggle"};

    // check identities, each reported once a sequence
    localparam int CHECK_FILE = 0;
    localparam int CHECK_COMPARE = 1;
    localparam int CHECK_COUNT = 2;
    localparam int CHECK_SUMS = 3;
    localparam int CHECK_RESET = 4;
    localparam int CHECK_UNKNOWN = 5;
    localparam int CHECKS = 6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic shape = 1'b1;
    logic [3:0] level = 'x;
    logic [CELLS-1:0] d;

    ganrz_select dut (.clk, .rst_n, .shape, .level, .d);

    always #(PERIOD / 2) clk = ~clk;

    // failure reports
    int failures = 0;
    bit flagged [CHECKS];
    int failed_cycles [CHECKS];
    string sequence_name = "power-up";
    int row = 0;

    task automatic report(int check, string message);
        failed_cycles[check]++;
        if (!flagged[check]) begin
            flagged[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s", sequence_name, message);
        end
    endtask

    // The bench keeps its own view of the reset synchroniser and of the selector's state restarts, so
    // the count, sum and reset checks do not rely on the recording.
    bit [SYNC_CLOCKS:0] reset_history;
    bit stepped;
    bit stepped_shaped;
    int previous_level;
    int path_step [2];
    int shaped_steps;
    int partial_sum [2][CELLS];

    task automatic restart_sums();
        shaped_steps = 0;
        for (int path = 0; path < 2; path++) begin
            path_step[path] = 0;
            for (int cell_index = 0; cell_index < CELLS; cell_index++) partial_sum[path][cell_index] = 0;
        end
    endtask

    task automatic start_sequence(string name);
        sequence_name = name;
        row = 0;
        for (int check = 0; check < CHECKS; check++) begin
            flagged[check] = 0;
            failed_cycles[check] = 0;
        end
        reset_history = '0;
        stepped = 0;
        stepped_shaped = 0;
        previous_level = 0;
        restart_sums();
    endtask

    task automatic check_sums(int taken);
        int path = shaped_steps % 2;
        int sign = path_step[path] % 2 == 0 ? 1 : -1;
        int worst = -1;
        for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
            partial_sum[path][cell_index] += sign * (CELLS * int'(d[cell_index]) - taken);
            if (worst < 0 && (partial_sum[path][cell_index] > SUM_BOUND || partial_sum[path][cell_index] < -SUM_BOUND))
                worst = cell_index;
        end
        if (worst >= 0)
            report(CHECK_SUMS, $sformatf("cell %0d of path %0d sums to %0d/8 at row %0d, the path's step %0d",
                                         worst, path, partial_sum[path][worst], row, path_step[path]));
        path_step[path]++;
        shaped_steps++;
    endtask

    // checks in the low half of every cycle, a clock after the edge that registered D
    task automatic check_row(logic [CELLS-1:0] expected);
        int taken = previous_level > TOP_LEVEL ? TOP_LEVEL : previous_level;
        bit known = ^d !== 1'bx;

        if (!known)
            report(CHECK_UNKNOWN, $sformatf("unknown d = %b at row %0d", d, row));

        if (d !== expected)
            report(CHECK_COMPARE, $sformatf("d = %b at row %0d, the model gives %b", d, row, expected));

        if (rst_n !== 1'b1 && d !== '0)
            report(CHECK_RESET, $sformatf("d = %b at row %0d with rst_n low", d, row));

        if (known && stepped && rst_n === 1'b1 && $countones(d) != taken)
            report(CHECK_COUNT, $sformatf("%0d cells on at row %0d for level %0d", $countones(d), row, previous_level));
        else if (known && !(stepped && rst_n === 1'b1) && d !== '0)
            report(CHECK_COUNT, $sformatf("d = %b at row %0d with the selector in reset", d, row));

        if (!(stepped && stepped_shaped && rst_n === 1'b1)) restart_sums();
        else if (known) check_sums(taken);
    endtask

    // bookkeeping for the edge that ends the row
    task automatic end_row();
        reset_history = {reset_history[SYNC_CLOCKS-1:0], rst_n === 1'b1};
        stepped = &reset_history;
        stepped_shaped = shape === 1'b1;
        previous_level = level;
        row++;
    endtask

    task automatic run_sequence(string directory, string name);
        string path = {directory, "/select_", name, ".txt"};
        string line, path_text, model_text;
        int file, rows;
        integer reset_value, shape_value, level_value, data_value;

        start_sequence(name);
        file = $fopen(path, "r");
        if (file == 0) begin
            report(CHECK_FILE, $sformatf("cannot open %s", path));
            return;
        end

        // the header gives the row count, so a cut-off file fails
        if ($fgets(line, file) == 0 || $sscanf(line, "# generated by %s from %s %d rows", path_text, model_text, rows) != 3) begin
            report(CHECK_FILE, $sformatf("no header line in %s", path));
            rows = -1;
        end
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%d %d %d %h", reset_value, shape_value, level_value, data_value) != 4 ||
                $isunknown({reset_value, shape_value, level_value, data_value}) ||
                reset_value < 0 || reset_value > 1 || shape_value < 0 || shape_value > 1 ||
                level_value < 0 || level_value > 15 || data_value < 0 || data_value > 255) begin
                report(CHECK_FILE, $sformatf("unreadable row %0d of %s", row, path));
                break;
            end

            // inputs a nanosecond after the rising edge, D read at the falling edge
            @(posedge clk);
            #1;
            rst_n = 1'(reset_value);
            shape = 1'(shape_value);
            level = 4'(level_value);
            @(negedge clk);
            check_row(CELLS'(data_value));
            end_row();
        end
        $fclose(file);

        if (row == 0 || row != rows) report(CHECK_FILE, $sformatf("%0d rows read from %s, its header gives %0d", row, path, rows));
        $display("sequence %s: %0d rows, cycles failed: compare %0d, count %0d, sums %0d, reset %0d, unknown %0d",
                 name, row, failed_cycles[CHECK_COMPARE], failed_cycles[CHECK_COUNT], failed_cycles[CHECK_SUMS],
                 failed_cycles[CHECK_RESET], failed_cycles[CHECK_UNKNOWN]);
    endtask

    initial begin
        string directory;
        if (!$value$plusargs("cases=%s", directory)) directory = "tests/cases";

        // A few clocks with the state unknown, as at power-up. SHAPE is already high, because with it low
        // these clocks would clear the phases and hide a phase that the reset misses.
        repeat (4) @(posedge clk);
        for (int index = 0; index < SEQUENCES; index++) run_sequence(directory, names[index]);
        $display("failures = %0d", failures);
        $display("logic bench finished");
        $finish;
    end

endmodule
