// gd_seq reset and wake-up testbench, for the RTL and the synthesised netlist
`timescale 1ns / 1ps

module tb_gd_seq;

    localparam real HALF_PERIOD = 976.5625;
    localparam int  CLKEN_CLOCK = 2;
    localparam int  RST_CLOCK   = 4;
    localparam int  READY_CLOCK = 5;

    logic CLK = 1'b0;
    logic PD;
    logic BIASOK;
    wire  RST;
    wire  READY;
    wire  CLKEN;

    int  failures = 0;
    bit  watching = 1'b0;

    gd_seq dut (
        .CLK(CLK), .PD(PD), .BIASOK(BIASOK),
        .RST(RST), .READY(READY), .CLKEN(CLKEN)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    task automatic fail(input string reason);
        $display("FAIL at %t: %s", $time, reason);
        failures++;
    endtask

    // outputs stay known once reset has acted
    always @(RST or READY or CLKEN) begin
        if (watching && (^{RST, READY, CLKEN}) === 1'bx)
            fail($sformatf("unknown output RST=%b READY=%b CLKEN=%b", RST, READY, CLKEN));
    end

    task automatic expect_reset(input string when);
        if ({CLKEN, RST, READY} !== 3'b010)
            fail($sformatf("%s: CLKEN=%b RST=%b READY=%b, reset values expected", when, CLKEN, RST, READY));
    endtask

    // Check every clock after a release against the expected counts, sampling
    // 100 ns after each rising edge so that unit gate delays have passed.
    task automatic check_wake(input string name);
        int clock_count;
        logic [2:0] expected;
        clock_count = 0;
        #10 expect_reset({name, ", before the first clock"});
        repeat (READY_CLOCK + 8) begin
            @(posedge CLK);
            clock_count++;
            #100;
            expected = {clock_count >= CLKEN_CLOCK, clock_count < RST_CLOCK, clock_count >= READY_CLOCK};
            if ({CLKEN, RST, READY} !== expected)
                fail($sformatf("%s, clock %0d after release: CLKEN=%b RST=%b READY=%b, expected %b%b%b",
                               name, clock_count, CLKEN, RST, READY, expected[2], expected[1], expected[0]));
        end
    endtask

    // power down between edges and expect the reset values before the next edge
    task automatic check_power_down(input string name);
        @(posedge CLK);
        #300 PD = 1'b1;
        #5;
        if (READY !== 1'b0)
            fail($sformatf("%s: READY=%b 5 ns after PD rose", name, READY));
        expect_reset({name, ", 5 ns after PD rose"});
        repeat (3) @(posedge CLK);
        #100 expect_reset({name, ", clocked in power-down"});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        // power-up with PD low and the bias not yet good
        PD = 1'bx;
        BIASOK = 1'bx;
        #10 PD = 1'b0;
        BIASOK = 1'b0;
        #5 watching = 1'b1;
        expect_reset("PD low, BIASOK low");
        repeat (4) @(posedge CLK);
        #100 expect_reset("BIASOK low, clocked");

        // bias good between edges
        @(negedge CLK);
        #200 BIASOK = 1'b1;
        check_wake("first wake");

        // power down from a running state
        check_power_down("power-down");

        // wake just before and just after a rising edge
        @(posedge CLK);
        #(2 * HALF_PERIOD - 20) PD = 1'b0;
        check_wake("wake 20 ns before CLK rising");
        check_power_down("second power-down");
        @(posedge CLK);
        #20 PD = 1'b0;
        check_wake("wake 20 ns after CLK rising");

        // bias lost while running
        @(posedge CLK);
        #300 BIASOK = 1'b0;
        #5 expect_reset("5 ns after BIASOK fell");
        #1000 BIASOK = 1'b1;
        check_wake("wake after BIASOK recovered");

        if (failures != 0)
            $fatal(1, "gd_seq: %0d failures", failures);
        $display("gd_seq: all checks passed");
        $finish;
    end

endmodule
