// MAARC logic bench
`timescale 1ns/1ps

module logic_bench;

    localparam int  COLUMNS        = 5;
    localparam int  MODES          = 2;
    localparam int  MAX_ROWS       = 24;
    localparam int  MAX_ROW_CLOCKS = 4400;
    localparam int  MAX_CLOCKS     = 40000;
    localparam int  OUTPUT_BITS    = 12 * COLUMNS + COLUMNS + 4 + 7;
    localparam real PERIOD_NS      = 40.0;
    localparam real LSB_V          = 1.0 / 4096.0;
    localparam int  FULL_CODE      = 4095;

    // Row timing of the sequencer
    localparam int AZ_FIRST     = 30;
    localparam int AZ_OUT_END   = 122;
    localparam int RAMP_RETURN  = 30;
    localparam int CONV_FIRST   = 157;
    localparam int TAIL_STEPS   = 7;
    localparam int MODE_CHANGE  = 300;

    // Inputs stay unknown until the reset sequence drives them
    logic clk, rst_n, start;
    logic [1:0] mode;
    logic [2:0] latency;
    wire  [12*COLUMNS-1:0] codes;
    wire  [COLUMNS-1:0] trip;
    wire  [3:0] dac;
    wire  ramp_rst, az_in, az_out, pix_rst, pix_tx, window, copy;

    maarc_channel #(.COLUMNS(COLUMNS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .latency(latency),
        .codes(codes), .trip(trip), .dac(dac), .ramp_rst(ramp_rst), .az_in(az_in), .az_out(az_out),
        .pix_rst(pix_rst), .pix_tx(pix_tx), .window(window), .copy(copy)
    );

    // Expected tables from the pattern script
    int default_latency;
    int step_count  [MODES];
    int first_code  [MODES][1:15];
    int level_table [MODES][0:4095];

    // Row records of the monitor
    int  rows_started, current_row, current_clock, clock_number;
    int  row_first_clock [MAX_ROWS];
    int  row_copy_clock  [MAX_ROWS];
    int  row_window_open [MAX_ROWS];
    bit  row_done        [MAX_ROWS];
    bit  row_codes_ready [MAX_ROWS];
    int  row_latency     [MAX_ROWS];
    int  row_dac   [MAX_ROWS][MAX_ROW_CLOCKS];
    bit  row_window[MAX_ROWS][MAX_ROW_CLOCKS];
    logic [COLUMNS-1:0] row_trip [MAX_ROWS][MAX_ROW_CLOCKS];
    int  row_code  [MAX_ROWS][COLUMNS];
    real row_level [MAX_ROWS][COLUMNS];
    real planned   [COLUMNS];

    // Results
    int failures, checks, held_violations;
    bit monitoring;
    logic [OUTPUT_BITS-1:0] unknown_mask;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %0s: %0s", name, detail);
        end
    endtask

    // Read the expected tables
    task automatic read_tables;
        reg [8*1024-1:0] path;
        reg [8*32-1:0] word;
        string line;
        int file, status, number, steps, widths, width, code, value, filled, firsts;
        bit done;

        if (!$value$plusargs("logic_tables=%s", path))
            $fatal(1, "logic_bench: +logic_tables=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot open %0s", path);
        status = $fgets(line, file);
        default_latency = -1;
        number = -1;
        done = 0;
        for (int index = 0; index < MODES; index++)
            step_count[index] = -1;
        while (!done) begin
            if ($fscanf(file, "%s", word) != 1)
                $fatal(1, "logic_bench: the tables end before their last line");
            if (word == "default_latency") begin
                status = $fscanf(file, "%d", default_latency);
            end else if (word == "mode") begin
                if (number >= 0 && (filled != step_count[number] || firsts != widths))
                    $fatal(1, "logic_bench: mode %0d table is short", number);
                status = $fscanf(file, "%d %d %d", number, steps, widths);
                if (status != 3 || number < 0 || number >= MODES || steps < 1 || steps > 4095)
                    $fatal(1, "logic_bench: bad mode line in the tables");
                step_count[number] = steps;
                for (int index = 1; index <= 15; index++)
                    first_code[number][index] = -1;
                filled = 0;
                firsts = 0;
            end else if (word == "first") begin
                status = $fscanf(file, "%d %d", width, code);
                if (status != 2 || number < 0 || width < 1 || width > 15)
                    $fatal(1, "logic_bench: bad first-code line in the tables");
                first_code[number][width] = code;
                firsts++;
            end else if (word == "level") begin
                status = $fscanf(file, "%d", value);
                if (status != 1 || number < 0 || filled >= step_count[number])
                    $fatal(1, "logic_bench: bad level line in the tables");
                level_table[number][filled] = value;
                filled++;
            end else if (word == "end") begin
                if (number < 0 || filled != step_count[number] || firsts != widths)
                    $fatal(1, "logic_bench: mode %0d table is short", number);
                done = 1;
            end else begin
                $fatal(1, "logic_bench: unknown word %0s in the tables", word);
            end
        end
        $fclose(file);
        for (int index = 0; index < MODES; index++)
            if (step_count[index] < 0)
                $fatal(1, "logic_bench: the tables have no mode %0d", index);
        if (default_latency < 1 || default_latency > 6)
            $fatal(1, "logic_bench: default LATENCY %0d leaves no room one off either way", default_latency);
        $display("logic_bench: tables read, %0d and %0d steps, default LATENCY %0d", step_count[0], step_count[1],
                 default_latency);
    endtask

    // Clock, unknown until the reset sequence
    initial begin
        clk = 1'bx;
        #(PERIOD_NS);
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Monitor, sampling every output in the middle of each clock
    logic [OUTPUT_BITS-1:0] outputs;
    logic [12*COLUMNS-1:0] last_codes;
    logic last_pix_rst, last_copy;
    bit in_row, codes_pending;
    int pending_row;

    assign outputs = {codes, trip, dac, ramp_rst, az_in, az_out, pix_rst, pix_tx, window, copy};

    always @(negedge clk) begin
        clock_number++;
        if (clock_number > MAX_CLOCKS) begin
            $display("FAIL watchdog: no end after %0d clocks", MAX_CLOCKS);
            $fatal(1, "logic_bench: stopped by the clock limit");
        end
        if (monitoring) begin
            // Collect unknown output bits
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown_mask[index] = 1'b1;

            // Codes change only on the edge after a copy
            if (codes !== last_codes && last_copy !== 1'b1) begin
                held_violations++;
                if (held_violations <= 3)
                    $display("FAIL codes_held: codes changed without a copy at clock %0d", clock_number);
            end
            last_codes = codes;
            last_copy = copy;

            if (codes_pending) begin
                for (int column = 0; column < COLUMNS; column++)
                    row_code[pending_row][column] = codes[12*column +: 12];
                row_codes_ready[pending_row] = 1;
                codes_pending = 0;
            end

            // A rising pix_rst marks row clock 0
            if (pix_rst === 1'b1 && last_pix_rst !== 1'b1) begin
                if (in_row)
                    check("row_overlap", 0, $sformatf("row %0d started before row %0d was copied",
                                                      rows_started, current_row));
                if (rows_started >= MAX_ROWS)
                    $fatal(1, "logic_bench: more than %0d rows", MAX_ROWS);
                current_row = rows_started;
                rows_started++;
                in_row = 1;
                current_clock = -1;
                row_first_clock[current_row] = clock_number;
                row_window_open[current_row] = -1;
                row_latency[current_row] = latency;
            end
            last_pix_rst = pix_rst;

            if (in_row) begin
                current_clock++;
                if (current_clock >= MAX_ROW_CLOCKS)
                    $fatal(1, "logic_bench: row %0d runs past %0d clocks", current_row, MAX_ROW_CLOCKS);
                row_dac[current_row][current_clock] = dac;
                row_window[current_row][current_clock] = window;
                row_trip[current_row][current_clock] = trip;
                if (window === 1'b1 && row_window_open[current_row] < 0)
                    row_window_open[current_row] = current_clock;
                if (copy === 1'b1) begin
                    row_copy_clock[current_row] = current_clock;
                    row_done[current_row] = 1;
                    in_row = 0;
                    codes_pending = 1;
                    pending_row = current_row;
                end
            end else begin
                current_row = -1;
            end
        end
    end

    // Step one clock; inputs change 1 ns after the falling edge, once the monitor has sampled
    task automatic next_clock;
        @(negedge clk);
        #1;
    endtask

    task automatic wait_row_start(input int row);
        while (rows_started <= row)
            next_clock();
    endtask

    task automatic wait_row_clock(input int row, input int clock);
        while (!(current_row == row && current_clock >= clock)) begin
            if (row_done[row])
                $fatal(1, "logic_bench: row %0d ended before clock %0d", row, clock);
            next_clock();
        end
    endtask

    task automatic wait_codes(input int row);
        while (!row_codes_ready[row])
            next_clock();
    endtask

    // Pixel levels in LSB below the reset level
    task automatic set_column(input int row, input int column, input real lsb);
        dut.set_level(column, lsb * LSB_V);
        row_level[row][column] = lsb;
    endtask

    task automatic apply_levels(input int row);
        for (int column = 0; column < COLUMNS; column++)
            set_column(row, column, planned[column]);
    endtask

    // Convert one row from idle with a START pulse
    task automatic convert_row(input int mode_pin, input int latency_pin, output int row);
        next_clock();
        mode = mode_pin;
        latency = latency_pin;
        row = rows_started;
        apply_levels(row);
        start = 1'b1;
        next_clock();
        start = 1'b0;
        wait_codes(row);
        report_row(row);
    endtask

    task automatic report_row(input int row);
        string text;
        text = "";
        for (int column = 0; column < COLUMNS; column++)
            text = {text, $sformatf(" %.1f:%0d", row_level[row][column], row_code[row][column])};
        $display("logic_bench: row %0d, LATENCY %0d, level:code%0s", row, row_latency[row], text);
    endtask

    // The tail keeps the last width of the mode: 14 LSB at -6 dB, 1 LSB in linear mode
    function automatic int tail_width(input int mode_pin);
        return mode_pin == 1 ? 1 : 14;
    endfunction

    // Step that holds a level: its start and width, the tail past the last level
    function automatic int step_start(input int mode_pin, input real lsb);
        int previous;
        previous = 0;
        for (int index = 0; index < step_count[mode_pin]; index++) begin
            if (lsb <= level_table[mode_pin][index])
                return previous;
            previous = level_table[mode_pin][index];
        end
        return previous + tail_width(mode_pin) * int'($floor((lsb - previous) / tail_width(mode_pin)));
    endfunction

    function automatic int step_width(input int mode_pin, input real lsb);
        int previous;
        previous = 0;
        for (int index = 0; index < step_count[mode_pin]; index++) begin
            if (lsb <= level_table[mode_pin][index])
                return level_table[mode_pin][index] - previous;
            previous = level_table[mode_pin][index];
        end
        return tail_width(mode_pin);
    endfunction

    // Level at a fraction of the step that holds a code
    function automatic real level_in_step(input int mode_pin, input int code, input real fraction);
        return step_start(mode_pin, code + 0.5) + fraction * step_width(mode_pin, code + 0.5);
    endfunction

    // Error of a code in local steps
    function automatic real steps_off(input int row, input int column, input int mode_pin);
        real lsb;
        lsb = row_level[row][column];
        return (row_code[row][column] - lsb) / step_width(mode_pin, lsb);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0 ? -value : value;
    endfunction

    task automatic check_within(input string name, input int row, input int column, input int mode_pin,
                                input real allowed);
        real error;
        error = steps_off(row, column, mode_pin);
        check(name, magnitude(error) < allowed,
              $sformatf("row %0d column %0d at %.1f LSB read %0d, %.2f steps off (width %0d)", row, column,
                        row_level[row][column], row_code[row][column], error,
                        step_width(mode_pin, row_level[row][column])));
    endtask

    // Compare a row's DAC codes with a mode's table
    function automatic bit row_matches(input int row, input int mode_pin);
        int previous;
        previous = 0;
        for (int step = 0; step < step_count[mode_pin]; step++) begin
            if (row_dac[row][CONV_FIRST + step] != level_table[mode_pin][step] - previous)
                return 0;
            previous = level_table[mode_pin][step];
        end
        return row_copy_clock[row] == CONV_FIRST + step_count[mode_pin] + TAIL_STEPS - 1;
    endfunction

    task automatic check_pattern(input string name, input int row, input int mode_pin);
        int steps, code, previous, mismatches, last;
        int seen [1:15];

        // Count steps and first codes seen on the DAC
        for (int width = 1; width <= 15; width++)
            seen[width] = -1;
        steps = 0;
        code = 0;
        last = row_copy_clock[row];
        for (int clock = 0; clock <= last - TAIL_STEPS; clock++)
            if (row_dac[row][clock] != 0) begin
                if (seen[row_dac[row][clock]] < 0)
                    seen[row_dac[row][clock]] = code;
                code += row_dac[row][clock];
                steps++;
            end
        check({name, "_steps"}, steps == step_count[mode_pin],
              $sformatf("row %0d took %0d steps, the table %0d", row, steps, step_count[mode_pin]));
        mismatches = 0;
        for (int width = 1; width <= 15; width++)
            if (seen[width] != first_code[mode_pin][width]) begin
                mismatches++;
                if (mismatches <= 3)
                    $display("logic_bench: row %0d width %0d first at %0d, the table %0d", row, width, seen[width],
                             first_code[mode_pin][width]);
            end
        check({name, "_first_codes"}, mismatches == 0, $sformatf("row %0d: %0d first codes differ", row, mismatches));

        // Step widths in order, from the first conversion clock
        mismatches = 0;
        previous = 0;
        for (int step = 0; step < step_count[mode_pin]; step++) begin
            if (row_dac[row][CONV_FIRST + step] != level_table[mode_pin][step] - previous)
                mismatches++;
            previous = level_table[mode_pin][step];
        end
        for (int clock = 0; clock < CONV_FIRST; clock++)
            if (row_dac[row][clock] != 0)
                mismatches++;
        check({name, "_widths"}, mismatches == 0, $sformatf("row %0d: %0d clocks off the table", row, mismatches));

        // Tail at the mode's last width and the copy in its last clock
        mismatches = 0;
        for (int clock = CONV_FIRST + step_count[mode_pin]; clock < CONV_FIRST + step_count[mode_pin] + TAIL_STEPS;
             clock++)
            if (row_dac[row][clock] != tail_width(mode_pin))
                mismatches++;
        check({name, "_tail"}, mismatches == 0 && last == CONV_FIRST + step_count[mode_pin] + TAIL_STEPS - 1,
              $sformatf("row %0d: %0d tail clocks off, copy at clock %0d", row, mismatches, last));

        // Capture window from clock 156 + LATENCY to the copy
        mismatches = 0;
        for (int clock = 0; clock <= last; clock++)
            if (row_window[row][clock] != (clock >= CONV_FIRST - 1 + row_latency[row]))
                mismatches++;
        check({name, "_window"}, mismatches == 0,
              $sformatf("row %0d: window opens at clock %0d with LATENCY %0d, %0d clocks off", row,
                        row_window_open[row], row_latency[row], mismatches));
    endtask

    // Known crossings at 0.1 and 0.9 of a step
    // Widths 1 and 2 are left out, because the comparator's offset and noise take up a large part of a step there.
    int anchors [COLUMNS];
    real worst_short, worst_long;

    task automatic crossing_rows(input int latency_pin, output real worst);
        int row;
        real fraction, error;
        worst = 0.0;
        for (int pass = 0; pass < 2; pass++) begin
            fraction = pass == 0 ? 0.1 : 0.9;
            for (int column = 0; column < COLUMNS; column++)
                planned[column] = level_in_step(0, anchors[column], fraction);
            convert_row(0, latency_pin, row);
            check_pattern("pattern_fast", row, 0);
            for (int column = 0; column < COLUMNS; column++) begin
                error = magnitude(steps_off(row, column, 0));
                if (error > worst)
                    worst = error;
                if (latency_pin == default_latency)
                    check_within($sformatf("crossing_f%0d_w%0d", pass == 0 ? 1 : 9,
                                           step_width(0, row_level[row][column])), row, column, 0, 1.0);
            end
        end
    endtask

    // Test sequence
    int row, first_row, row_fast, row_linear, last_tail;
    real worst_default;

    initial begin
        read_tables();
        anchors[0] = 250;
        anchors[1] = 600;
        anchors[2] = 1250;
        anchors[3] = 2460;
        anchors[4] = 3900;
        row_fast = CONV_FIRST + step_count[0] + TAIL_STEPS;
        row_linear = CONV_FIRST + step_count[1] + TAIL_STEPS;
        last_tail = row_fast - 1;

        // Reset with the other inputs unknown, then drive them before the release
        failures = 0;
        checks = 0;
        unknown_mask = '0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        start = 1'b0;
        mode = 2'd0;
        latency = 3'(default_latency);
        repeat (3) @(negedge clk);
        #1 rst_n = 1'b1;
        monitoring = 1;
        last_codes = codes;
        last_copy = 1'b0;
        last_pix_rst = 1'b0;
        current_row = -1;
        repeat (4) next_clock();
        check("idle_after_reset", dac === 4'd0 && ramp_rst === 1'b1 && az_in === 1'b1 && az_out === 1'b1
              && pix_rst === 1'b0 && pix_tx === 1'b0 && window === 1'b0 && copy === 1'b0 && codes === '0,
              $sformatf("dac %b, controls %b, codes %h", dac, {ramp_rst, az_in, az_out, pix_rst, pix_tx, window, copy},
                        codes));

        // Crossings at the default LATENCY and one clock off either way
        $display("logic_bench: case crossings, LATENCY %0d, %0d and %0d", default_latency, default_latency - 1,
                 default_latency + 1);
        crossing_rows(default_latency, worst_default);
        crossing_rows(default_latency - 1, worst_short);
        check("latency_short_detected", worst_short > 1.0,
              $sformatf("LATENCY %0d reads at most %.2f steps off", default_latency - 1, worst_short));
        crossing_rows(default_latency + 1, worst_long);
        check("latency_long_detected", worst_long > 1.0,
              $sformatf("LATENCY %0d reads at most %.2f steps off", default_latency + 1, worst_long));

        // Capture window
        // Column 0 is tripped from the stage release on and must read the first code. Column 1 trips
        // during the ramp return of its own row, and column 2 has its latch input forced high through
        // auto-zero and release, because the model holds its outputs low there. Both must read their crossing.
        $display("logic_bench: case capture window");
        planned[0] = -4.0;
        planned[1] = -8.0;
        planned[2] = level_in_step(0, 1250, 0.5);
        planned[3] = level_in_step(0, 800, 0.5);
        planned[4] = level_in_step(0, 3000, 0.5);
        next_clock();
        mode = 2'd0;
        latency = 3'(default_latency);
        row = rows_started;
        apply_levels(row);
        start = 1'b1;
        next_clock();
        start = 1'b0;
        wait_row_clock(row, 10);
        set_column(row, 1, level_in_step(0, 2460, 0.5));
        wait_row_clock(row, AZ_FIRST + 10);
        force dut.columns[2].latch.trip = 1'b1;
        wait_row_clock(row, AZ_OUT_END + 28);
        release dut.columns[2].latch.trip;
        wait_codes(row);
        report_row(row);
        check_pattern("pattern_fast", row, 0);
        check("window_tripped_at_opening", row_trip[row][row_window_open[row] - 2][0] === 1'b1,
              $sformatf("column 0 reads %b two clocks before the window opens", row_trip[row][row_window_open[row] - 2][0]));
        check("window_first_code", row_code[row][0] == 0, $sformatf("column 0 read %0d", row_code[row][0]));
        begin
            bit early;
            early = 0;
            for (int clock = 0; clock < RAMP_RETURN; clock++)
                if (row_trip[row][clock][1] === 1'b1)
                    early = 1;
            check("window_ramp_return_output", early, "column 1 never tripped during the ramp return");
        end
        check_within("window_ignores_ramp_return", row, 1, 0, 1.0);
        check_within("window_ignores_auto_zero", row, 2, 0, 1.0);
        check_within("window_mid_step", row, 3, 0, 1.0);
        check_within("window_mid_step", row, 4, 0, 1.0);

        // Tail and saturation
        $display("logic_bench: case tail and saturation");
        planned[0] = level_in_step(0, 4070, 0.1);
        planned[1] = level_in_step(0, 4070, 0.9);
        planned[2] = level_in_step(0, 4084, 0.1);
        planned[3] = 4095.5;
        planned[4] = 4200.0;
        convert_row(0, default_latency, row);
        check_pattern("pattern_fast", row, 0);
        check_within("tail_last_step_f1", row, 0, 0, 1.0);
        check_within("tail_last_step_f9", row, 1, 0, 1.0);
        check_within("tail_first_step_f1", row, 2, 0, 1.0);
        check("saturation_4095p5", row_code[row][3] == FULL_CODE, $sformatf("column 3 read %0d", row_code[row][3]));
        check("saturation_4200", row_code[row][4] == FULL_CODE, $sformatf("column 4 read %0d", row_code[row][4]));

        // START held over four rows, MODE changed in the middle of the first two
        $display("logic_bench: case START held and mode change");
        for (int column = 0; column < COLUMNS; column++)
            planned[column] = level_in_step(0, anchors[column], 0.5);
        next_clock();
        mode = 2'd0;
        latency = 3'(default_latency);
        first_row = rows_started;
        apply_levels(first_row);
        start = 1'b1;
        wait_row_clock(first_row, MODE_CHANGE);
        mode = 2'd1;
        wait_row_start(first_row + 1);
        planned[0] = 100.5;
        planned[1] = 1000.5;
        planned[2] = 2000.5;
        planned[3] = 3000.5;
        planned[4] = 4000.5;
        apply_levels(first_row + 1);
        wait_row_clock(first_row + 1, MODE_CHANGE);
        mode = 2'd0;
        wait_row_start(first_row + 2);
        for (int column = 0; column < COLUMNS; column++)
            planned[column] = level_in_step(0, anchors[column], 0.5);
        apply_levels(first_row + 2);
        wait_row_start(first_row + 3);
        apply_levels(first_row + 3);
        start = 1'b0;
        wait_codes(first_row + 3);
        for (int index = 0; index < 4; index++)
            report_row(first_row + index);

        check("mode_held_in_row", row_matches(first_row, 0), "the row with MODE changed mid-row left the -6 dB table");
        check_pattern("pattern_fast", first_row, 0);
        check_pattern("pattern_linear", first_row + 1, 1);
        check("mode_change_to_fast", row_matches(first_row + 2, 0), "the row after MODE 0 is not -6 dB");
        check_pattern("pattern_fast", first_row + 2, 0);
        check_pattern("pattern_fast", first_row + 3, 0);
        check("start_held_period", row_first_clock[first_row + 1] - row_first_clock[first_row] == row_fast,
              $sformatf("-6 dB row period %0d clocks, %0d expected", row_first_clock[first_row + 1]
                        - row_first_clock[first_row], row_fast));
        check("start_held_period_linear", row_first_clock[first_row + 2] - row_first_clock[first_row + 1] == row_linear,
              $sformatf("linear row period %0d clocks, %0d expected", row_first_clock[first_row + 2]
                        - row_first_clock[first_row + 1], row_linear));
        check("start_held_period", row_first_clock[first_row + 3] - row_first_clock[first_row + 2] == row_fast,
              $sformatf("-6 dB row period %0d clocks, %0d expected", row_first_clock[first_row + 3]
                        - row_first_clock[first_row + 2], row_fast));
        for (int column = 0; column < COLUMNS; column++) begin
            check_within("mode_change_fast_codes", first_row, column, 0, 1.0);
            // Linear steps are 1 LSB, most of which the comparator's offset and noise can take up, so the
            // linear row is held to two steps.
            check_within("mode_change_linear_codes", first_row + 1, column, 1, 2.0);
            check_within("mode_change_fast_codes", first_row + 2, column, 0, 1.0);
            check_within("start_held_codes", first_row + 3, column, 0, 1.0);
        end

        // START pulse in the last tail clock, then one a clock early
        $display("logic_bench: case START pulse in the last tail clock");
        for (int column = 0; column < COLUMNS; column++)
            planned[column] = level_in_step(0, anchors[column], 0.5);
        begin
            int pulsed;
            next_clock();
            pulsed = rows_started;
            apply_levels(pulsed);
            start = 1'b1;
            next_clock();
            start = 1'b0;
            wait_row_clock(pulsed, last_tail);
            start = 1'b1;
            next_clock();
            start = 1'b0;
            wait_row_start(pulsed + 1);
            check("start_pulse_last_tail", row_first_clock[pulsed + 1] - row_first_clock[pulsed] == row_fast,
                  $sformatf("row period %0d clocks after a pulse in the last tail clock, %0d expected",
                            row_first_clock[pulsed + 1] - row_first_clock[pulsed], row_fast));
            wait_row_clock(pulsed + 1, last_tail - 1);
            start = 1'b1;
            next_clock();
            start = 1'b0;
            wait_codes(pulsed + 1);
            repeat (2 * RAMP_RETURN) next_clock();
            check("start_pulse_early_lost", rows_started == pulsed + 2,
                  $sformatf("a pulse one clock before the last tail clock started %0d rows", rows_started - pulsed - 2));
            check_pattern("pattern_fast", pulsed, 0);
            check_pattern("pattern_fast", pulsed + 1, 0);
        end

        // Summary
        check("codes_held", held_violations == 0, $sformatf("%0d code changes without a copy", held_violations));
        $display("logic_bench: %0d rows in %0d clocks", rows_started, clock_number);
        if ($countbits(unknown_mask, 1'b1) != 0)
            $display("logic_bench: unknown output bits %b (codes, trip, dac, controls)", unknown_mask);
        $display("logic_bench summary: failures %0d, unknown outputs %0d, checks %0d", failures,
                 $countbits(unknown_mask, 1'b1), checks);
        $finish;
    end

endmodule
