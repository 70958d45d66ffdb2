// MAARC channel logic
`timescale 1ns/1ps

// The comparator outputs reach the logic through a kit inverter, so the trip pins are active low,
// exactly as the channel's co-simulation wires them.
module maarc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [2:0]  latency,
    input  logic [4:0]  trip_n,
    output logic [3:0]  dac,
    output logic        ramp_rst,
    output logic        az_in,
    output logic        az_out,
    output logic        pix_rst,
    output logic        pix_tx,
    output logic [11:0] code0,
    output logic [11:0] code1,
    output logic [11:0] code2,
    output logic [11:0] code3,
    output logic [11:0] code4
);

    logic [11:0] code_bus;
    logic        window, copy;
    logic [11:0] code [0:4];

    maarc_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .latency(latency),
        .dac(dac), .ramp_rst(ramp_rst), .az_in(az_in), .az_out(az_out),
        .pix_rst(pix_rst), .pix_tx(pix_tx), .code_bus(code_bus), .window(window), .copy(copy)
    );

    // Instantiate the column latches
    for (genvar column = 0; column < 5; column++) begin : columns
        maarc_column_latch latch (
            .clk(clk), .rst_n(rst_n), .trip(!trip_n[column]), .code_bus(code_bus),
            .window(window), .copy(copy), .code(code[column])
        );
    end

    assign code0 = code[0];
    assign code1 = code[1];
    assign code2 = code[2];
    assign code3 = code[3];
    assign code4 = code[4];

endmodule
