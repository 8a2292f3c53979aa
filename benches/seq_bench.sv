// gd_seq against a clock-counting model of its wake-up, and its reset from unknown power-up states
`timescale 1ns / 100fs

// One sequencer and its model. The model counts CLK rising edges since the last release of reset and
// knows its state only once PD has been seen high or BIASOK low.
module seq_check (
    input  logic CLK,
    input  logic PD,
    input  logic BIASOK,
    output int   checkpoints,
    output int   failures,
    output int   x_outputs
);

    localparam int CLKEN_CLOCK = 2;
    localparam int RST_CLOCK   = 4;
    localparam int READY_CLOCK = 5;
    localparam int REPORTED    = 5;

    // clock checks wait out the unit delays of the cell models, and input checks their reset path
    localparam real CLOCK_SETTLE = 100;
    localparam real INPUT_SETTLE = 5;

    wire RST, READY, CLKEN;
    int  count = 0;
    bit  known = 1'b0;

    gd_seq dut (
        .CLK(CLK), .PD(PD), .BIASOK(BIASOK),
        .RST(RST), .READY(READY), .CLKEN(CLKEN)
    );

    // reference model
    always @(PD or BIASOK) begin
        if (PD === 1'b1 || BIASOK === 1'b0) begin
            count = 0;
            known = 1'b1;
        end else if (PD !== 1'b0 || BIASOK !== 1'b1) begin
            known = 1'b0;
        end
    end

    always @(posedge CLK)
        if (PD === 1'b0 && BIASOK === 1'b1 && count <= READY_CLOCK)
            count = count + 1;

    task automatic check(input string when);
        logic [2:0] expected;
        if (!known) return;
        expected = {count >= CLKEN_CLOCK, count < RST_CLOCK, count >= READY_CLOCK};
        checkpoints++;
        if ((^{CLKEN, RST, READY}) === 1'bx) begin
            if (x_outputs++ < REPORTED)
                $display("UNKNOWN %m at %.1f ns (%s): CLKEN RST READY %b%b%b", $realtime, when, CLKEN, RST, READY);
        end else if ({CLKEN, RST, READY} !== expected) begin
            if (failures++ < REPORTED)
                $display("FAIL %m at %.1f ns (%s): CLKEN RST READY %b%b%b, expected %b, %0d clocks since release",
                         $realtime, when, CLKEN, RST, READY, expected, count);
        end
    endtask

    // checkpoints
    always @(posedge CLK) #(CLOCK_SETTLE) check("clock");
    always @(PD or BIASOK) #(INPUT_SETTLE) check("input");

endmodule

module seq_bench;

    localparam real PERIOD = 1953.125;
    localparam real HALF   = PERIOD / 2;
    localparam real EARLY  = 20;
    localparam real LATE   = PERIOD - 20;
    localparam real MARGIN = 10;
    localparam int  UNITS  = 5;
    localparam int  RANDOM_STEPS = 600;
    localparam int  SEED   = 20240;

    // unit 0 runs the wake-up cases, the others start from unknown inputs and flops
    logic             CLK = 1'b0;
    logic [UNITS-1:0] pd = 'x;
    logic [UNITS-1:0] biasok = 'x;
    int checkpoints [UNITS];
    int failures [UNITS];
    int x_outputs [UNITS];
    int seed = SEED;
    int done = 0;

    for (genvar i = 0; i < UNITS; i++) begin : unit
        seq_check check (
            .CLK(CLK), .PD(pd[i]), .BIASOK(biasok[i]),
            .checkpoints(checkpoints[i]), .failures(failures[i]), .x_outputs(x_outputs[i])
        );
    end

    always #(HALF) CLK = ~CLK;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // Wait for a number of CLK rising edges and then until offset ns after the latest one. Every input
    // change is kept MARGIN away from a rising edge and from the clock checkpoint 100 ns after it, so
    // the zero-delay RTL and the unit-delay cells both agree with the model.
    task automatic at(input int clocks, input real offset);
        real last_edge;
        repeat (clocks) @(posedge CLK);
        last_edge = $floor(($realtime - HALF) / PERIOD) * PERIOD + HALF;
        if (offset < MARGIN || offset > PERIOD - MARGIN || (offset > 100 - MARGIN && offset < 100 + MARGIN))
            $fatal(1, "seq_bench: input change at %.3f ns after an edge", offset);
        if (last_edge + offset < $realtime)
            $fatal(1, "seq_bench: offset %.3f ns already passed", offset);
        #(last_edge + offset - $realtime);
    endtask

    function automatic real any_offset();
        return pick(0, 3) == 0 ? pick(MARGIN, 100 - MARGIN) : pick(100 + MARGIN, PERIOD - MARGIN);
    endfunction

    task automatic pulse(input bit on_pd, input real width);
        if (on_pd) pd[0] = ~pd[0];
        else       biasok[0] = ~biasok[0];
        #(width);
        if (on_pd) pd[0] = ~pd[0];
        else       biasok[0] = ~biasok[0];
    endtask

    task automatic wake_cases;
        real offsets [3] = '{EARLY, HALF, LATE};
        foreach (offsets[first]) foreach (offsets[second]) for (int order = 0; order < 3; order++) begin
            if (order == 2 && first != second) continue;
            at(2, offsets[first]);
            if (order == 0) biasok[0] = 1'b1;
            else if (order == 1) pd[0] = 1'b0;
            else {pd[0], biasok[0]} = 2'b01;
            at(offsets[second] > offsets[first] ? 0 : 1, offsets[second]);
            {pd[0], biasok[0]} = 2'b01;

            // asleep again by PD, by BIASOK or by both
            at(7, 300 + 200 * order);
            if (first == 1) pd[0] = 1'b1;
            else if (first == 2) biasok[0] = 1'b0;
            else {pd[0], biasok[0]} = 2'b10;
            at(1, 500);
            {pd[0], biasok[0]} = 2'b10;
        end
    endtask

    task automatic running_cases;
        int clocks [4] = '{1, 3, 4, 9};
        {pd[0], biasok[0]} = 2'b01;
        foreach (clocks[i]) begin
            // power-down shorter than a clock, between edges and across one
            at(clocks[i], 300); pd[0] = 1'b1;
            at(0, 600); pd[0] = 1'b0;
            at(clocks[i], LATE - 200); pd[0] = 1'b1;
            at(1, 200); pd[0] = 1'b0;
            at(clocks[i], 1200); biasok[0] = 1'b0;
            at(1, 50); biasok[0] = 1'b1;

            // glitches
            at(clocks[i], 400); pulse(1, MARGIN);
            at(clocks[i], 1500); pulse(0, MARGIN);

            // lost for many clocks
            at(clocks[i], EARLY); pd[0] = 1'b1;
            at(40, LATE); pd[0] = 1'b0;
            at(clocks[i], HALF); biasok[0] = 1'b0;
            at(40, EARLY); biasok[0] = 1'b1;
        end

        // glitches that must not wake it
        at(8, 700); biasok[0] = 1'b0;
        at(1, 300); pulse(1, 30);
        at(1, 300); pulse(0, 30);
        at(1, 300); pd[0] = 1'b1;
        at(1, 300); pulse(0, 30);
        at(1, 300); biasok[0] = 1'b1;
        at(1, 300); pulse(1, 30);
        at(3, 300); pd[0] = 1'b0;
    endtask

    task automatic random_cases;
        real width;
        repeat (RANDOM_STEPS) begin
            if (pick(0, 9) < 8) begin
                at(pick(0, 7) == 0 ? pick(10, 40) : pick(1, 8), any_offset());
                {pd[0], biasok[0]} = pick(0, 3);
            end else begin
                width = pick(MARGIN, 60);
                at(pick(1, 8), pick(100 + MARGIN, PERIOD - MARGIN - width));
                pulse(pick(0, 1), width);
            end
        end
    endtask

    // Power-up orders from unknown inputs. Each unit is released and then put back to sleep.
    task automatic power_up(input int i);
        case (i)
            1: begin at(1, 300); {pd[i], biasok[i]} = 2'b00; at(3, 300); pd[i] = 1'b1; at(2, 300); biasok[i] = 1'b1; end
            2: begin at(1, 500); pd[i] = 1'b1; at(2, 500); biasok[i] = 1'b0; at(2, 500); biasok[i] = 1'b1; end
            3: begin at(3, 700); biasok[i] = 1'b0; at(1, 700); pd[i] = 1'b1; at(1, 700); pd[i] = 1'b0; end
            4: begin at(1, 50); pd[i] = 1'b0; at(2, 900); biasok[i] = 1'b0; at(2, 900); pd[i] = 1'b1; end
        endcase
        at(2, 1100); {pd[i], biasok[i]} = 2'b01;
        at(8, 1100); pd[i] = 1'b1;
        at(3, 1100); {pd[i], biasok[i]} = 2'b00;
    endtask

    initial begin
        #(MARGIN) {pd[0], biasok[0]} = 2'b10;
        wake_cases();
        running_cases();
        random_cases();
        at(8, HALF);
        done++;
    end

    for (genvar i = 1; i < UNITS; i++) begin : start
        initial begin
            power_up(i);
            at(2, HALF);
            done++;
        end
    end

    initial begin
        int total_checkpoints, total_failures, total_x_outputs;
        wait (done == UNITS);
        for (int i = 0; i < UNITS; i++) begin
            total_checkpoints += checkpoints[i];
            total_failures += failures[i];
            total_x_outputs += x_outputs[i];
        end
        $display("checkpoints = %0d", total_checkpoints);
        $display("failures = %0d", total_failures);
        $display("x_outputs = %0d", total_x_outputs);
        $finish;
    end

endmodule
