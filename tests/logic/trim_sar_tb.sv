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

    initial begin
        threshold = 40;

        // Check every output after reset
        #1700;
        if ((^{code, round, cal_en, done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output after reset: %b %b %b %b", code, round, cal_en, done);
        end
        check(code == 6'b100000 && !round && !cal_en && !done, "reset state");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // Sweep the threshold over every code boundary
        for (integer target = -1; target < 64; target = target + 1) begin
            calibrate(target, cycles);
            expected = (target < 0) ? 0 : target;
            check(done, $sformatf("done for threshold %0d", target));
            check(code == expected, $sformatf("code %0d for threshold %0d", code, target));
            check(round && !cal_en, "round and cal_en after done");
            check(cycles == 47, $sformatf("done after %0d rising edges", cycles));
            repeat (3) @(posedge clk);
        end

        // Hold the code while sel moves after done
        sel = 1'b1;
        repeat (5) @(posedge clk);
        check(done && code == 63, "code held over sel after done");

        // Restart when sel moves during the search
        threshold = 20;
        @(negedge clk);
        start = 1'b1;
        repeat (40) @(posedge clk);
        check(cal_en && !done, "searching before the sel move");
        sel = 1'b0;
        repeat (4) @(posedge clk);
        #1 check(code == 6'b100000 && cal_en, "restart at mid-scale after the sel move");
        cycles = 0;
        while (!done && cycles < 200) begin
            @(posedge clk);
            #1 cycles = cycles + 1;
        end
        check(done && code == 20, "code after the restart");
        start = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
