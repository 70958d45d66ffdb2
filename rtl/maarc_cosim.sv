// MAARC logic for d_cosim
`timescale 1ns/1ps

// The output vector is split into ports of at most 32 bits, because the Icarus shim of d_cosim
// carries one 32-bit word a port. The ports keep the order of out_bus, so the instance in SPICE
// lists the same 93 nodes, most significant bit first.
module maarc_cosim (
    input  wire [14:0] in_bus,
    output wire [8:0]  control,
    output wire [11:0] code6,
    output wire [11:0] code5,
    output wire [11:0] code4,
    output wire [11:0] code3,
    output wire [11:0] code2,
    output wire [11:0] code1,
    output wire [11:0] code0
);

    localparam int COLUMNS = 7;

    wire        clk     = in_bus[14];
    wire        rst_n   = in_bus[13];
    wire        start   = in_bus[12];
    wire [1:0]  mode    = in_bus[11:10];
    wire [2:0]  latency = in_bus[9:7];
    wire [6:0]  trip    = ~in_bus[6:0];

    wire [3:0]  dac;
    wire        ramp_rst, az_in, az_out, pix_rst, pix_tx;
    wire [11:0] code_bus;
    wire        window, copy;
    wire [11:0] code [0:COLUMNS-1];

    maarc_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .latency(latency),
        .dac(dac), .ramp_rst(ramp_rst), .az_in(az_in), .az_out(az_out),
        .pix_rst(pix_rst), .pix_tx(pix_tx), .code_bus(code_bus), .window(window), .copy(copy)
    );

    genvar column;
    generate
        for (column = 0; column < COLUMNS; column = column + 1) begin : columns
            maarc_column_latch latch (
                .clk(clk), .rst_n(rst_n), .trip(trip[column]), .code_bus(code_bus),
                .window(window), .copy(copy), .code(code[column])
            );
        end
    endgenerate

    wire [92:0] out_bus = {dac, ramp_rst, az_in, az_out, pix_rst, pix_tx,
                           code[6], code[5], code[4], code[3], code[2], code[1], code[0]};

    assign {control, code6, code5, code4, code3, code2, code1, code0} = out_bus;

endmodule
