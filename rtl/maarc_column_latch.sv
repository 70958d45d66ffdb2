// MAARC column latch
`timescale 1ns/1ps

module maarc_column_latch (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        trip,
    input  wire [11:0] code_bus,
    input  wire        window,
    input  wire        copy,
    output reg  [11:0] code
);

    reg        trip_meta;
    reg        trip_sync;
    reg        captured;
    reg [11:0] held;

    // Synchronise the comparator
    always @(posedge clk) begin
        if (!rst_n) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // The capture follows the level of trip_sync, so a column that is already tripped
    // when the window opens captures at its first clock.
    wire take = window && trip_sync && !captured;

    // Capture inside the window
    // The register rests at 4095 while the window is closed, so every row starts preset.
    always @(posedge clk) begin
        if (!rst_n || !window) begin
            captured <= 1'b0;
            held     <= 12'd4095;
        end else if (take) begin
            captured <= 1'b1;
            held     <= code_bus;
        end
    end

    // Copy at the end of the tail, including a capture on that same clock
    always @(posedge clk) begin
        if (!rst_n)
            code <= 12'd0;
        else if (copy)
            code <= take ? code_bus : held;
    end

endmodule
