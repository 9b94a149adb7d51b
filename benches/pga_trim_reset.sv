// Trim logic reset test
`timescale 1ns / 1ps

module pga_trim_reset;

    localparam real PERIOD = 400.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       trim = 1'bx;
    logic       code_load = 1'bx;
    logic [4:0] code_in = 5'bx;
    logic       decision = 1'bx;
    wire  [4:0] code;
    wire        done, search, trim_mode, out_reset;

    pga_trim dut (.*);

    string      label = "rtl";
    logic [8:0] unknown = '0;
    int         checks = 0;

    // Record every output bit that is x or z
    task automatic check(input string phase);
        logic [8:0] outputs;
        outputs = {code, done, search, trim_mode, out_reset};
        checks++;
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        end
        if ($isunknown(outputs))
            $display("reset %s: %s at %0.0f ns: code %b done %b search %b trim_mode %b out_reset %b UNKNOWN",
                     label, phase, $realtime, code, done, search, trim_mode, out_reset);
    endtask

    // One clock period, checking after each edge
    task automatic cycle(input string phase);
        clk = 1'b1;
        #10 check(phase);
        #(PERIOD / 2 - 10) clk = 1'b0;
        #10 check(phase);
        #(PERIOD / 2 - 10);
    endtask

    initial begin
        void'($value$plusargs("label=%s", label));
        $display("reset %s: every input unknown at time zero", label);

        // Assert reset with the clock and every other input unknown
        #50 rst_n = 1'b0;
        #10 check("rst_n asserted, clk unknown");
        #100 check("rst_n asserted, clk unknown");

        // Clock through reset with the data inputs unknown
        clk = 1'b0;
        #(PERIOD / 2);
        $display("reset %s: clocking in reset, data inputs unknown", label);
        repeat (3) cycle("in reset, inputs unknown");

        // Toggle the data inputs through known levels in reset
        $display("reset %s: clocking in reset, data inputs toggled", label);
        trim = 1'b1; code_load = 1'b1; code_in = 5'b01010; decision = 1'b1;
        cycle("in reset, inputs high");
        trim = 1'b0; code_load = 1'b0; code_in = 5'b10101; decision = 1'b0;
        cycle("in reset, inputs low");
        trim = 1'bx; code_load = 1'bx; code_in = 5'bx; decision = 1'bx;
        cycle("in reset, inputs unknown");

        // Hold the clock unknown for a while in reset
        clk = 1'bx;
        #(PERIOD / 2) check("in reset, clk unknown");
        clk = 1'b0;
        #(PERIOD / 2) check("in reset, clk low");

        // Release reset between clock edges. code_in and decision stay
        // unknown, because an idle logic must not pass either on.
        trim = 1'b0; code_load = 1'b0;
        cycle("before release");
        #(PERIOD / 4) rst_n = 1'b1;
        #10 check("rst_n released");
        #(PERIOD * 3 / 4 - 10);
        $display("reset %s: released, clocking idle with code_in and decision unknown", label);
        repeat (8) cycle("released, idle");

        $display("reset %s: %0d checks, final code %b done %b search %b trim_mode %b out_reset %b",
                 label, checks, code, done, search, trim_mode, out_reset);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
