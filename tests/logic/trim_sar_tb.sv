// Trim search bench

`timescale 1ns / 1ps

module trim_sar_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic sel = 1'b0;
    logic comp;
    logic [5:0] code;
    logic round;
    logic cal_en;
    logic done;

    integer threshold;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer cycles;
    integer expected;

    // Rising edges from start to each decision, bits 5 down to 0, and to done
    localparam integer UNDISTURBED = 54;
    integer decision_edge [6] = '{37, 40, 43, 46, 49, 51};

    trim_sar dut (.*);

    // Keep the bit while the trial code lies at or below the threshold
    assign comp = ($signed({1'b0, code}) <= threshold);

    always #500 clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s at %0t ns", what, $time);
        end
    endtask

    task automatic calibrate(input integer target, output integer took);
        threshold = target;
        @(negedge clk);
        #130 start = 1'b1;
        took = 0;

        // Count rising edges from start until done rises again
        while ((done || !cal_en) && took < 8) begin
            @(posedge clk);
            #1 took = took + 1;
        end
        while (!done && took < 200) begin
            @(posedge clk);
            #1 took = took + 1;
        end
        start = 1'b0;
    endtask

    // Start a search and disturb sel at a given rising edge and offset
    // A width below 1000 ns makes a pulse that lies between two clock edges.
    task automatic disturb(input integer target, input integer edge_number, input integer offset,
                           input integer width, input string what);
        integer took;
        threshold = target;
        @(negedge clk);
        #130 start = 1'b1;
        took = 0;

        // Wait for the edge before the disturbance
        while (took < edge_number) begin
            @(posedge clk);
            took = took + 1;
        end
        #offset sel = ~sel;
        if (width > 0) begin
            #width sel = ~sel;
        end

        // Wait for done
        while (!done && took < 400) begin
            @(posedge clk);
            #1 took = took + 1;
        end
        start = 1'b0;

        // A restart shows as a later done with the same code
        $display("%s: done after %0d rising edges, code %0d", what, took, code);
        check(done && code == target, $sformatf("code %0d after %s", code, what));
        check(took > UNDISTURBED, $sformatf("no restart, done after %0d rising edges after %s", took, what));
        repeat (3) @(posedge clk);
    endtask

    initial begin
        threshold = 40;

        // Move sel while reset is held
        #300 sel = 1'b1;
        #400 sel = 1'b0;

        // Check every output after reset
        #1000;
        if ((^{code, round, cal_en, done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output after reset: %b %b %b %b", code, round, cal_en, done);
        end
        check(code == 6'b100000 && !round && !cal_en && !done, "reset state");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // Sweep the threshold over every code boundary
        $display("sweeping the threshold over every code boundary");
        for (integer target = -1; target < 64; target = target + 1) begin
            calibrate(target, cycles);
            expected = (target < 0) ? 0 : target;
            check(done, $sformatf("done for threshold %0d", target));
            check(code == expected, $sformatf("code %0d for threshold %0d", code, target));
            check(round && !cal_en, "round and cal_en after done");
            check(cycles == UNDISTURBED, $sformatf("done after %0d rising edges", cycles));
            repeat (3) @(posedge clk);
        end

        // Hold the code while sel moves after done
        $display("moving sel after done");
        sel = 1'b1;
        repeat (5) @(posedge clk);
        check(done && code == 63, "code held over sel after done");
        sel = 1'b0;
        #300 sel = 1'b1;
        #300 sel = 1'b0;
        repeat (5) @(posedge clk);
        check(done && code == 63, "code held over a sel pulse after done");

        // Move sel in the last 200 ns before each decision
        $display("moving sel before each decision");
        for (integer index = 0; index < 6; index = index + 1) begin
            disturb(21, decision_edge[index] - 1, 800, 0,
                    $sformatf("sel move before the bit %0d decision", 5 - index));
        end

        // Move sel in the cycle before the start of each slot
        for (integer index = 0; index < 6; index = index + 1) begin
            disturb(42, decision_edge[index] - 2, 10, 0,
                    $sformatf("sel move early in the bit %0d slot", 5 - index));
        end

        // Pulse sel between two clock edges, both ways
        $display("pulsing sel between two clock edges");
        for (integer index = 0; index < 6; index = index + 1) begin
            disturb(13, decision_edge[index] - 1, 100, 300,
                    $sformatf("300 ns sel pulse in the bit %0d slot", 5 - index));
        end
        sel = 1'b1;
        disturb(50, decision_edge[5] - 1, 600, 100, "100 ns low sel pulse in the bit 0 slot");
        disturb(50, 20, 200, 50, "50 ns low sel pulse in the settling wait");
        sel = 1'b0;

        // Calibrate undisturbed after the pulses
        calibrate(30, cycles);
        check(done && code == 30 && cycles == UNDISTURBED, "undisturbed search after the pulses");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
