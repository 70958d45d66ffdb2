// MAARC logic testbench
`timescale 1ns/1ps

module tb_maarc_logic;

    reg  [14:0] in_bus;
    wire [92:0] out_bus;
    reg  [13:0] inputs;
    integer stimulus, trace, period, status;
    reg [1023:0] stimulus_path, trace_path;

    maarc_cosim dut (
        .in_bus(in_bus), .control(out_bus[92:84]), .code6(out_bus[83:72]), .code5(out_bus[71:60]),
        .code4(out_bus[59:48]), .code3(out_bus[47:36]), .code2(out_bus[35:24]), .code1(out_bus[23:12]),
        .code0(out_bus[11:0])
    );

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path)) begin
            $display("error: +stimulus= and +trace= are required");
            $finish;
        end
        stimulus = $fopen(stimulus_path, "r");
        trace = $fopen(trace_path, "w");
        if (stimulus == 0 || trace == 0) begin
            $display("error: cannot open stimulus or trace");
            $finish;
        end

        // Clock of 40 ns, inputs at the falling edge, outputs recorded late in each period
        in_bus = 15'd0;
        period = 0;
        status = $fscanf(stimulus, "%h\n", inputs);
        in_bus[13:0] = inputs;
        while (status == 1) begin
            #20 in_bus[14] = 1'b1;
            #20 in_bus[14] = 1'b0;
            status = $fscanf(stimulus, "%h\n", inputs);
            if (status == 1)
                in_bus[13:0] = inputs;
            #10 $fdisplay(trace, "%0d %h %h %b", period, out_bus, dut.sequencer.code_bus, dut.sequencer.window);
            if (period % 1000 == 0)
                $display("tb: period %0d", period);
            period = period + 1;
            #10;
        end
        $display("tb: done after %0d periods", period);
        $fclose(trace);
        $finish;
    end

endmodule
