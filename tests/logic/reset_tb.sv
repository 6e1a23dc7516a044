// SAR controller reset testbench

`timescale 1ns/1ps

module reset_tb;

    localparam realtime ClockPeriod = 20.0;
    localparam realtime Settle = 1.0;
    localparam realtime Hold = 1.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b1;
    logic       test_load = 1'b0;
    logic [4:0] test_code = 5'd0;
    logic       cmp_out;
    logic [4:0] code;
    logic [4:0] code_n;
    logic       round_en;
    logic       cmp_en;
    logic       done;
    logic       pd = 1'b0;
    logic       pd_analog;
    logic       pd_analog_n;

    logic [4:0] target = 5'd21;
    logic       watching = 1'b0;
    int         unknown_outputs = 0;
    int         samples = 0;
    int         passed = 0;
    int         failed = 0;

    sar_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .test_load   (test_load),
        .test_code   (test_code),
        .cmp_out     (cmp_out),
        .pd          (pd),
        .code        (code),
        .code_n      (code_n),
        .round_en    (round_en),
        .cmp_en      (cmp_en),
        .done        (done),
        .pd_analog   (pd_analog),
        .pd_analog_n (pd_analog_n)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    comparator_stand_in #(.Hold(Hold)) comparator (
        .clk     (clk),
        .cmp_en  (cmp_en),
        .code    (code),
        .target  (target),
        .cmp_out (cmp_out)
    );

    function automatic int count_unknown;
        logic [14:0] outputs;
        int          count;
        outputs = {code, code_n, round_en, cmp_en, done, pd_analog, pd_analog_n};
        count = 0;
        for (int index = 0; index < 15; index++) begin
            if ($isunknown(outputs[index])) begin
                count++;
            end
        end
        return count;
    endfunction

    task automatic sample(input string where);
        int count;
        count = count_unknown();
        samples++;
        if (count != 0) begin
            unknown_outputs += count;
            $display("  FAIL %0d unknown outputs %s at %0t: code=%b code_n=%b round_en=%b cmp_en=%b done=%b pd_analog=%b pd_analog_n=%b",
                     count, where, $realtime, code, code_n, round_en, cmp_en, done, pd_analog, pd_analog_n);
        end
    endtask

    // Sample on every output change and every 250 ps once reset has been asserted
    always @(code or code_n or round_en or cmp_en or done or pd_analog or pd_analog_n) begin
        if (watching) begin
            sample("on change");
        end
    end

    initial begin
        wait (watching);
        forever begin
            #0.25;
            sample("periodic");
        end
    end

    initial begin
        #5ms;
        $display("  FAIL simulation time limit reached");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "reset_tb timed out");
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s at %0t: code=%b code_n=%b round_en=%b cmp_en=%b done=%b",
                     what, $realtime, code, code_n, round_en, cmp_en, done);
        end
    endtask

    task automatic next_edge;
        @(posedge clk);
        #(Settle);
    endtask

    task automatic assert_reset(input string label);
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        sample({"right after rst_n falls ", label});
        check(code === 5'd16 && code_n === 5'd15 && round_en === 1'b0 && cmp_en === 1'b0
              && done === 1'b0, {"reset values ", label});
    endtask

    // Follow one calibration that enable, held high, starts after release
    task automatic follow_release(input logic [4:0] new_target, input string label);
        target = new_target;
        repeat (2) next_edge();
        check(cmp_en === 1'b0 && round_en === 1'b0 && done === 1'b0, {"synchronising release ", label});
        next_edge();
        check(cmp_en === 1'b1 && round_en === 1'b0 && code === 5'd16, {"cmp_en after release ", label});
        next_edge();
        check(round_en === 1'b1 && code === 5'd16 && done === 1'b0, {"start after release ", label});
        repeat (4) next_edge();
        check(round_en === 1'b1 && done === 1'b0, {"search under way ", label});
        next_edge();
        check(done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0 && code === new_target,
              {"done after release ", label});
        repeat (5) next_edge();
        check(done === 1'b1 && round_en === 1'b0 && code === new_target, {"single calibration ", label});
        $display("reset_tb: %s, code=%0d", label, code);
    endtask

    initial begin
        $display("reset_tb: enable high, rst_n falls before the first clk edge");
        #4.1;
        assert_reset("before clk");
        repeat (3) @(posedge clk);
        #7.3;
        check(code === 5'd16 && cmp_en === 1'b0 && round_en === 1'b0, "held in reset");
        rst_n = 1'b1;
        follow_release(5'd21, "first release");

        $display("reset_tb: rst_n falls while clk is high, released just after an edge");
        #3.7;
        assert_reset("clk high");
        repeat (2) @(posedge clk);
        #0.2;
        rst_n = 1'b1;
        #(ClockPeriod - Settle - 0.2);
        follow_release(5'd6, "second release");

        $display("reset_tb: rst_n falls and rises on clk edges");
        @(posedge clk);
        assert_reset("on an edge");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (12) next_edge();
        check(done === 1'b1 && round_en === 1'b0, "calibration finished after edge-aligned release");

        $display("reset_tb: rst_n pulse during a calibration");
        enable = 1'b0;
        repeat (3) next_edge();
        target = 5'd29;
        enable = 1'b1;
        repeat (4) next_edge();
        #2.5;
        assert_reset("during a calibration");
        #1.5;
        rst_n = 1'b1;
        follow_release(5'd29, "release after a short pulse");

        $display("reset_tb: rst_n falls in power-down, pd falls after release");
        pd = 1'b1;
        repeat (2) next_edge();
        #3.0;
        assert_reset("in power-down");
        repeat (2) @(posedge clk);
        #5.0;
        rst_n = 1'b1;
        repeat (6) next_edge();
        check(code === 5'd16 && round_en === 1'b0 && done === 1'b0 && cmp_en === 1'b0,
              "no search in power-down after release");
        pd = 1'b0;
        #0.001;
        check(cmp_en === 1'b1 && pd_analog === 1'b0 && pd_analog_n === 1'b1, "comparator on once pd falls");
        repeat (4) next_edge();
        check(code === 5'd16 && round_en === 1'b0 && done === 1'b0, "no search after pd falls");

        $display("reset_tb: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown_outputs != 0) begin
            $fatal(1, "reset_tb failed");
        end
        $finish(0);
    end

endmodule
