// MAARC channel model
`timescale 1ns/1ps

module maarc_channel #(parameter int COLUMNS = 5) (
    input  logic                  clk, rst_n, start,
    input  logic [1:0]            mode,
    input  logic [2:0]            latency,
    output logic [12*COLUMNS-1:0] codes,
    output logic [COLUMNS-1:0]    trip,
    output logic [3:0]            dac,
    output logic                  ramp_rst, az_in, az_out, pix_rst, pix_tx, window, copy
);

    localparam real STEP_NS = 4.0;
    localparam real NEVER = 1.0e30;
    localparam real RESOLUTION_NS = 0.001;

    real ramp_v;

    // Parameters from the block simulations
    real c_int, iref_trim, current_trim, lag_s, integrator_gain, vtop;
    real i_group [4];
    real offset_low_v, offset_high_v, offset_low_level_v, offset_high_level_v;
    real delay_s, noise_v;

    // Column state
    real level_v   [COLUMNS];
    real noise_draw[COLUMNS];
    real threshold [COLUMNS];
    bit  decided   [COLUMNS];

    // Pending output rises in time order
    real pending_at    [COLUMNS];
    int  pending_column[COLUMNS];
    int  pending_count, pending_head, generation;

    // Ramp state: ideal integrator output, its lagged copy and the slope between events
    real ideal_v, slope, last_ns, stored_v;
    bit  comparing;
    real next_threshold;
    longint unsigned noise_state;

    task set_level(input int column, input real volts);
        if (column < 0 || column >= COLUMNS)
            $fatal(1, "maarc_channel: set_level column %0d outside 0 to %0d", column, COLUMNS - 1);
        level_v[column] = volts;
        if (comparing) begin
            threshold[column] = trip_threshold(column);
            if (!decided[column] && threshold[column] < next_threshold)
                next_threshold = threshold[column];
        end
    endtask

    // Read the parameter file
    task automatic read_parameters;
        string path, line, name, rest;
        real value;
        int file, count, number, key;
        bit [15:0] found;
        real values [16];
        string keys [16] = '{"c_int", "i_group0", "i_group1", "i_group2", "i_group3", "iref_trim",
                             "current_trim", "lag_s", "integrator_gain", "vtop", "offset_low_v",
                             "offset_high_v", "offset_low_level_v", "offset_high_level_v", "delay_s",
                             "noise_v"};

        if (!$value$plusargs("maarc_params=%s", path))
            $fatal(1, "maarc_channel: +maarc_params=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "maarc_channel: cannot open %s", path);

        found = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            count = $sscanf(line, "%s = %f%s", name, value, rest);
            if (count != 2)
                $fatal(1, "maarc_channel: %s:%0d: not a 'name = value' line: %s", path, number, line);
            key = -1;
            for (int index = 0; index < 16; index++)
                if (name == keys[index])
                    key = index;
            if (key < 0)
                $fatal(1, "maarc_channel: %s:%0d: unknown key %s", path, number, name);
            if (found[key])
                $fatal(1, "maarc_channel: %s:%0d: %s is given twice", path, number, name);
            values[key] = value;
            found[key] = 1;
        end
        $fclose(file);

        for (int index = 0; index < 16; index++)
            if (!found[index])
                $fatal(1, "maarc_channel: %s has no %s", path, keys[index]);
        c_int = values[0];
        for (int index = 0; index < 4; index++)
            i_group[index] = values[1 + index];
        iref_trim = values[5];
        current_trim = values[6];
        lag_s = values[7];
        integrator_gain = values[8];
        vtop = values[9];
        offset_low_v = values[10];
        offset_high_v = values[11];
        offset_low_level_v = values[12];
        offset_high_level_v = values[13];
        delay_s = values[14];
        noise_v = values[15];
        if (!(c_int > 0) || !(lag_s > 0) || !(integrator_gain > 0) || !(current_trim > 0) || !(delay_s >= 0)
                || !(noise_v >= 0) || !(offset_high_level_v > offset_low_level_v))
            $fatal(1, "maarc_channel: %s holds a value out of range", path);
        $display("maarc_channel: parameters from %s, IREF trim %.6f, DAC current trim %.6f", path,
                 iref_trim, current_trim);
    endtask

    // Seeded Gaussian draws
    function automatic real uniform();
        longint unsigned z;
        noise_state += 64'h9E3779B97F4A7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) * 2.0 ** -53;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979 * uniform();
        return radius * $cos(angle);
    endfunction

    // Systematic offset, positive when the comparator trips early
    function automatic real offset_at(input real volts);
        real share;
        share = (volts - offset_low_level_v) / (offset_high_level_v - offset_low_level_v);
        return offset_low_v + share * (offset_high_v - offset_low_v);
    endfunction

    // Ramp fall since auto-zero at which a column trips
    function automatic real trip_threshold(input int column);
        return level_v[column] - offset_at(level_v[column]) + noise_draw[column];
    endfunction

    // DAC current of a code
    function automatic real dac_current(input logic [3:0] code);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index])
                sum += i_group[bit_index];
        return current_trim * sum;
    endfunction

    // Advance the ramp to the present time
    // The lagged ramp follows the ideal one with the loop's time constant. Within an interval the
    // slope is constant, so the update is exact for any interval length.
    real lagged_v;
    task advance;
        real now_ns, span, gap, decay;
        now_ns = $realtime;
        span = (now_ns - last_ns) * 1.0e-9;
        if (span > 0) begin
            gap = ideal_v - lagged_v;
            decay = $exp(-span / lag_s);
            ideal_v += slope * span;
            gap = slope * lag_s + (gap - slope * lag_s) * decay;
            lagged_v = ideal_v - gap;
            last_ns = now_ns;
        end
        ramp_v = lagged_v;
    endtask

    task ramp_now(output real volts);
        advance();
        volts = ramp_v;
    endtask

    task set_slope;
        slope = ramp_rst ? 0.0 : -integrator_gain * dac_current(dac) / c_int;
    endtask

    // Stop every comparison and drop the outputs
    task clear_decisions;
        comparing = 0;
        next_threshold = NEVER;
        pending_count = 0;
        pending_head = 0;
        generation++;
        for (int column = 0; column < COLUMNS; column++) begin
            decided[column] = 0;
            trip[column] = 1'b0;
        end
    endtask

    // Start the comparisons with one noise draw a column
    task begin_comparisons;
        for (int column = 0; column < COLUMNS; column++)
            noise_draw[column] = noise_v * gaussian();
        begin_comparisons_keep();
    endtask

    // Check the columns against the ramp fall of the last step
    // A crossing time is interpolated inside the step, and the output rises one comparator delay later.
    task compare(input real before_v, input real before_ns);
        real fall, fall_before, crossing_ns;
        fall = stored_v - ramp_v;
        if (!comparing || fall < next_threshold)
            return;
        fall_before = stored_v - before_v;
        next_threshold = NEVER;
        for (int column = 0; column < COLUMNS; column++) begin
            if (decided[column])
                continue;
            if (fall >= threshold[column]) begin
                if (fall > fall_before && threshold[column] > fall_before)
                    crossing_ns = before_ns + ($realtime - before_ns) * (threshold[column] - fall_before) / (fall - fall_before);
                else
                    crossing_ns = $realtime;
                decided[column] = 1;
                schedule_rise(column, crossing_ns + delay_s * 1.0e9);
            end else if (threshold[column] < next_threshold) begin
                next_threshold = threshold[column];
            end
        end
    endtask

    // Start-up
    initial begin
        read_parameters();
        if (!$value$plusargs("maarc_seed=%d", noise_state))
            noise_state = 1;
        for (int column = 0; column < COLUMNS; column++) begin
            level_v[column] = 0.0;
            noise_draw[column] = 0.0;
        end
        generation = 0;
        ideal_v = vtop;
        lagged_v = vtop;
        ramp_v = vtop;
        stored_v = vtop;
        slope = 0.0;
        last_ns = $realtime;
        clear_decisions();
    end

    // Ramp steps
    initial begin
        real before_v, before_ns;
        #0;
        forever begin
            wait (slope != 0.0 || comparing);
            before_v = ramp_v;
            before_ns = $realtime;
            #(STEP_NS);
            advance();
            compare(before_v, before_ns);
        end
    end

    // DAC code changes
    always @(dac) begin
        advance();
        set_slope();
    end

    // Integrator reset
    always @(ramp_rst) begin
        advance();
        if (ramp_rst) begin
            ideal_v = vtop;
            lagged_v = vtop;
            ramp_v = vtop;
            clear_decisions();
            comparing = !az_out;
            if (comparing)
                begin_comparisons_keep();
        end
        set_slope();
    end

    // Resume after a reset, keeping the draws of the row
    task begin_comparisons_keep;
        for (int column = 0; column < COLUMNS; column++)
            threshold[column] = trip_threshold(column);
        comparing = 1;
        next_threshold = NEVER;
        for (int column = 0; column < COLUMNS; column++)
            if (threshold[column] < next_threshold)
                next_threshold = threshold[column];
    endtask

    // Auto-zero
    // The input capacitors store the ramp when az_in opens, and the comparison starts when
    // stage 2 is released, with the noise draw of that row.
    always @(negedge az_in) begin
        advance();
        stored_v = ramp_v;
    end

    always @(posedge az_out) begin
        advance();
        clear_decisions();
    end

    always @(negedge az_out) begin
        advance();
        begin_comparisons();
    end

    // Comparator outputs
    // Rises come out in time order, because every crossing is found one step after the last. A rise
    // is due within half the time resolution, since a delay shorter than that rounds to zero.
    task schedule_rise(input int column, input real at_ns);
        int slot, previous;
        slot = (pending_head + pending_count) % COLUMNS;
        pending_count++;
        while (slot != pending_head) begin
            previous = (slot + COLUMNS - 1) % COLUMNS;
            if (pending_at[previous] <= at_ns)
                break;
            pending_at[slot] = pending_at[previous];
            pending_column[slot] = pending_column[previous];
            slot = previous;
        end
        pending_at[slot] = at_ns;
        pending_column[slot] = column;
    endtask

    initial begin
        int armed_generation;
        forever begin
            wait (pending_count > 0);
            armed_generation = generation;
            if (pending_at[pending_head] - $realtime > RESOLUTION_NS / 2)
                #(pending_at[pending_head] - $realtime);
            if (generation == armed_generation && pending_count > 0
                    && pending_at[pending_head] - $realtime <= RESOLUTION_NS / 2) begin
                trip[pending_column[pending_head]] = 1'b1;
                pending_head = (pending_head + 1) % COLUMNS;
                pending_count--;
            end
        end
    end

    // Sequencer and column latches from the RTL
    logic [11:0] code_bus;

    maarc_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .latency(latency),
        .dac(dac), .ramp_rst(ramp_rst), .az_in(az_in), .az_out(az_out),
        .pix_rst(pix_rst), .pix_tx(pix_tx), .code_bus(code_bus), .window(window), .copy(copy)
    );

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        wire [11:0] code;
        maarc_column_latch latch (
            .clk(clk), .rst_n(rst_n), .trip(trip[column]), .code_bus(code_bus),
            .window(window), .copy(copy), .code(code)
        );
        assign codes[12*column +: 12] = code;
    end

endmodule
