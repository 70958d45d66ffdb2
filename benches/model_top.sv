// MAARC model bench top
`timescale 1ns/1ps

module model_top #(parameter int COLUMNS = 288);

    localparam real PERIOD_NS = 40.0;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [2:0] latency = 3'd4;
    wire  [12*COLUMNS-1:0] codes;
    wire  [COLUMNS-1:0] trip;
    wire  [3:0] dac;
    wire  ramp_rst, az_in, az_out, pix_rst, pix_tx, window, copy;

    maarc_channel #(.COLUMNS(COLUMNS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .latency(latency),
        .codes(codes), .trip(trip), .dac(dac), .ramp_rst(ramp_rst), .az_in(az_in), .az_out(az_out),
        .pix_rst(pix_rst), .pix_tx(pix_tx), .window(window), .copy(copy)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int levels_file, codes_file, ramp_file, rows, setting;
    string levels_path, codes_path, ramp_path;
    bit first_row = 1'b1;

    // Ramp at every clock edge of the first row, and one comparator delay before the next edge
    // The row clock is read before the edge updates it, so the edge that ends clock k starts clock k + 1.
    real edge_v, boundary_v;
    int  row_clock;
    always @(posedge clk) begin
        if (first_row && ramp_file != 0 && dut.sequencer.running) begin
            dut.ramp_now(edge_v);
            row_clock = dut.sequencer.row_clock + 1;
            #(PERIOD_NS - dut.delay_s * 1.0e9);
            dut.ramp_now(boundary_v);
            $fdisplay(ramp_file, "%0d %.12e %.12e", row_clock, edge_v, boundary_v);
        end
    end

    // Levels of one row
    task automatic load_row(input int row);
        real volts;
        for (int column = 0; column < COLUMNS; column++) begin
            if ($fscanf(levels_file, "%f", volts) != 1)
                $fatal(1, "model_top: %s ends in row %0d, column %0d", levels_path, row, column);
            dut.set_level(column, volts);
        end
    endtask

    initial begin
        if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_top: +levels=FILE and +codes=FILE are required");
        if ($value$plusargs("mode=%d", setting))
            mode = 2'(setting);
        if ($value$plusargs("latency=%d", setting))
            latency = 3'(setting);
        ramp_file = $value$plusargs("ramp=%s", ramp_path) ? $fopen(ramp_path, "w") : 0;
        levels_file = $fopen(levels_path, "r");
        codes_file = $fopen(codes_path, "w");
        if (levels_file == 0 || codes_file == 0)
            $fatal(1, "model_top: cannot open %s or %s", levels_path, codes_path);
        if ($fscanf(levels_file, "rows %d", rows) != 1 || rows < 1)
            $fatal(1, "model_top: %s does not start with 'rows N'", levels_path);
        $display("model_top: %0d rows of %0d columns, mode %0d, latency %0d", rows, COLUMNS, mode, latency);

        // Reset, then rows back to back with START held
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        load_row(0);
        @(negedge clk);
        start = 1'b1;
        for (int row = 0; row < rows; row++) begin
            do @(posedge clk); while (!copy);
            first_row = 1'b0;
            if (row + 1 < rows)
                load_row(row + 1);
            else
                start = 1'b0;
            #1;
            for (int column = 0; column < COLUMNS; column++)
                $fwrite(codes_file, "%0d%s", codes[12*column +: 12], column + 1 < COLUMNS ? " " : "\n");
            if ((row + 1) % 8 == 0 || row + 1 == rows)
                $display("model_top: row %0d of %0d at %.1f us", row + 1, rows, $realtime / 1000.0);
        end
        $fclose(codes_file);
        if (ramp_file != 0)
            $fclose(ramp_file);
        $finish;
    end

endmodule
