// ------------------------------------------------------------------
// gastack_ctrl_reset.sv   reset test of the controller from unknown flops
// ------------------------------------------------------------------
`timescale 1ns/1ps

module gastack_ctrl_reset;

    localparam real PERIOD       = 20.0;
    localparam int  SLEEP_CLOCKS = 6;

    // The pins start at their values with no edge, so no flop sees PD rise
    // and each must be cleared by its level and the clock.
    logic CLK = 0, PD = 1, TXEN = 0, RDY = 0, REG = 0;
    wire  EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY;

    gastack_ctrl dut (.*);

    int         failures;
    logic [7:0] unknown;
    bit         checking;
    string      phase;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %0t ns, %s: %s (EN %b PEN %b SLEEP %b AON %b AOFF %b BON %b BOFF %b READY %b)",
                 $realtime, phase, what, EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY);
    endfunction

    // Outputs unknown once the sleep register has had its six clocks
    task automatic sample();
        logic [7:0] outputs = {EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY};
        if (!checking) return;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index]) fail("unknown output");
                unknown[index] = 1;
            end
    endtask

    task automatic cycle();
        #(PERIOD / 2) CLK = 1;
        #(PERIOD / 4) sample();
        #(PERIOD / 4) CLK = 0;
    endtask

    task automatic expect_outputs(logic [7:0] expected, string what);
        logic [7:0] outputs = {EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY};
        if (outputs !== expected)
            fail($sformatf("%s: outputs %b, expected %b (EN PEN SLEEP AON AOFF BON BOFF READY)",
                           what, outputs, expected));
    endtask

    initial begin
        unknown = '0;

        // Asleep from unknown flops
        phase = "PD high";
        repeat (SLEEP_CLOCKS) cycle();
        checking = 1;
        sample();
        repeat (4) cycle();
        expect_outputs(8'b0010_0000, "asleep");

        // Wake into TX
        phase = "PD low";
        #(PERIOD / 4) PD = 0;
        TXEN = 1;
        #(PERIOD / 4) sample();
        repeat (2) cycle();
        RDY = 1;
        repeat (12) cycle();
        expect_outputs(8'b1101_0011, "awake in TX mode");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("bench done");
        $finish;
    end

endmodule
