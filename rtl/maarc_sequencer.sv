// MAARC row sequencer
`timescale 1ns/1ps

module maarc_sequencer #(
    parameter logic [2:0] DEFAULT_LATENCY = 3'd4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [2:0]  latency,
    output logic [3:0]  dac,
    output logic        ramp_rst,
    output logic        az_in,
    output logic        az_out,
    output logic        pix_rst,
    output logic        pix_tx,
    output logic [11:0] code_bus,
    output logic        window,
    output logic        copy
);

    // Row clocks; a phase named *_END is the first clock without it
    localparam logic [12:0] RAMP_RST_END = 13'd80;
    localparam logic [12:0] AZ_FIRST     = 13'd30;
    localparam logic [12:0] PIX_RST_END  = 13'd89;
    localparam logic [12:0] AZ_IN_END    = 13'd112;
    localparam logic [12:0] AZ_OUT_END   = 13'd122;
    localparam logic [12:0] PIX_TX_FIRST = 13'd128;
    localparam logic [12:0] PIX_TX_END   = 13'd144;
    localparam logic [12:0] CONV_FIRST   = 13'd157;
    localparam logic [12:0] STEPS_FAST   = 13'd607;
    localparam logic [12:0] STEPS_LINEAR = 13'd4095;
    localparam logic [12:0] TAIL_STEPS   = 13'd7;
    // The tail keeps the last width of the mode, so the last codes lie on a steady slope
    localparam logic [3:0]  TAIL_FAST    = 4'd14;
    localparam logic [3:0]  TAIL_LINEAR  = 4'd1;
    localparam int          MAX_LATENCY  = 7;

    logic        running, linear;
    logic [12:0] row_clock;
    logic [2:0]  row_latency;
    logic [11:0] level;
    logic [11:0] delayed [1:MAX_LATENCY];

    // First code of each width from 14 down to 2 at -6 dB, 12 bits each
    localparam logic [13*12-1:0] FIRST_CODES = {
        12'd3817, 12'd3297, 12'd2805, 12'd2354, 12'd1944, 12'd1575, 12'd1247,
        12'd953, 12'd701, 12'd486, 12'd314, 12'd176, 12'd78
    };

    // Step width at a code
    function automatic logic [3:0] fast_width(input logic [11:0] code);
        fast_width = 4'd1;
        for (int width = 2; width <= 14; width++)
            if (code >= FIRST_CODES[12*(width-2) +: 12])
                fast_width = 4'(width);
    endfunction

    // Phases of the present clock
    logic [12:0] conv_last, tail_last;
    logic        converting, in_tail, row_end;
    assign conv_last  = CONV_FIRST + (linear ? STEPS_LINEAR : STEPS_FAST) - 13'd1;
    assign tail_last  = conv_last + TAIL_STEPS;
    assign converting = running && row_clock >= CONV_FIRST && row_clock <= conv_last;
    assign in_tail    = running && row_clock > conv_last && row_clock <= tail_last;
    assign row_end    = running && row_clock == tail_last;

    // Counter: the level at the end of the present step, saturating at 4095
    // The registered DAC code is the width of the present step while the row converts or is in its tail.
    logic [12:0] sum;
    logic [11:0] counter;
    assign sum     = {1'b0, level} + {9'd0, dac};
    assign counter = (converting || in_tail) ? (sum[12] ? 12'd4095 : sum[11:0]) : 12'd0;

    // Next state
    // START is a level sampled while idle and in the last tail clock, so a held START gives back-to-back rows.
    logic        begin_row, next_running, next_linear, next_converting, next_in_tail;
    logic [12:0] next_clock, next_conv_last;
    logic [11:0] next_level;
    logic [2:0]  next_latency;
    assign begin_row      = start && (!running || row_end);
    assign next_running   = begin_row || (running && !row_end);
    assign next_clock     = begin_row ? 13'd0 : (running && !row_end ? row_clock + 13'd1 : 13'd0);
    assign next_linear    = begin_row ? (mode == 2'd1) : linear;
    assign next_latency   = begin_row ? latency : row_latency;
    assign next_level     = begin_row ? 12'd0 : ((converting || in_tail) ? counter : level);
    assign next_conv_last = CONV_FIRST + (next_linear ? STEPS_LINEAR : STEPS_FAST) - 13'd1;
    assign next_converting = next_running && next_clock >= CONV_FIRST && next_clock <= next_conv_last;
    assign next_in_tail    = next_running && next_clock > next_conv_last;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            running     <= 1'b0;
            row_clock   <= 13'd0;
            linear      <= 1'b0;
            row_latency <= DEFAULT_LATENCY;
            level       <= 12'd0;
        end else begin
            running     <= next_running;
            row_clock   <= next_clock;
            linear      <= next_linear;
            row_latency <= next_latency;
            level       <= next_level;
        end
    end

    // Registered controls, decoded from the next state so that no output glitches
    // Outside a row the integrator is held in reset and the comparators in auto-zero, so the ramp
    // rests at its top and the column gates stay at VCM for the first row.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dac      <= 4'd0;
            ramp_rst <= 1'b1;
            az_in    <= 1'b1;
            az_out   <= 1'b1;
            pix_rst  <= 1'b0;
            pix_tx   <= 1'b0;
            window   <= 1'b0;
            copy     <= 1'b0;
        end else begin
            dac      <= next_in_tail ? (next_linear ? TAIL_LINEAR : TAIL_FAST)
                      : next_converting ? (next_linear ? 4'd1 : fast_width(next_level)) : 4'd0;
            ramp_rst <= !next_running || next_clock < RAMP_RST_END;
            az_in    <= !next_running || (next_clock >= AZ_FIRST && next_clock < AZ_IN_END);
            az_out   <= !next_running || (next_clock >= AZ_FIRST && next_clock < AZ_OUT_END);
            pix_rst  <= next_running && next_clock < PIX_RST_END;
            pix_tx   <= next_running && next_clock >= PIX_TX_FIRST && next_clock < PIX_TX_END;
            // The first capture edge closes clock CONV_FIRST + LATENCY - 1, whose bus still reads 0,
            // so a column tripped before the ramp moved reads the first code.
            window   <= next_running && next_clock + 13'd1 >= CONV_FIRST + {10'd0, next_latency};
            copy     <= next_running && next_clock == next_conv_last + TAIL_STEPS;
        end
    end

    // Delay the counter onto the code bus
    // The bus in clock k + LATENCY carries the level at the end of conversion clock k's step.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            for (int index = 1; index <= MAX_LATENCY; index++)
                delayed[index] <= 12'd0;
        end else begin
            delayed[1] <= counter;
            for (int index = 2; index <= MAX_LATENCY; index++)
                delayed[index] <= delayed[index - 1];
        end
    end

    assign code_bus = (row_latency == 3'd0) ? counter : delayed[row_latency];

endmodule
