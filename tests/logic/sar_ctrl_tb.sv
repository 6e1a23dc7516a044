// SAR controller testbench

`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam realtime ClockPeriod = 20.0;
    localparam realtime Settle = 1.0;
    localparam realtime Hold = 1.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       test_load = 1'b0;
    logic [4:0] test_code = '0;
    logic       cmp_out;
    logic [4:0] code;
    logic [4:0] code_n;
    logic       round_en;
    logic       cmp_en;
    logic       done;

    logic [4:0] target = '0;
    int         passed = 0;
    int         failed = 0;
    int         complement_errors = 0;

    sar_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .test_load (test_load),
        .test_code (test_code),
        .cmp_out   (cmp_out),
        .code      (code),
        .code_n    (code_n),
        .round_en  (round_en),
        .cmp_en    (cmp_en),
        .done      (done)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    comparator_stand_in #(.Hold(Hold)) comparator (
        .clk     (clk),
        .cmp_en  (cmp_en),
        .code    (code),
        .target  (target),
        .cmp_out (cmp_out)
    );

    // Compare code_n with code once both registers have settled
    always @(code or code_n) begin
        #0.001;
        if (code_n !== ~code) begin
            complement_errors++;
            $display("  FAIL code_n %b is not the complement of code %b at %0t", code_n, code, $realtime);
        end
    end

    // Stop a stuck run
    initial begin
        #2ms;
        $display("  FAIL simulation time limit reached");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sar_ctrl_tb timed out");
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

    function automatic logic [4:0] partial_code(input logic [4:0] final_code, input int decided);
        logic [4:0] upper;
        upper = final_code & ~(5'b11111 >> decided);
        return upper | (5'b10000 >> decided);
    endfunction

    // Raise enable at a phase after a rising edge and follow the search
    task automatic calibrate(input logic [4:0] new_target, input realtime phase);
        logic [4:0] code_before;
        logic       done_before;
        logic       cmp_en_before;

        target = new_target;
        @(posedge clk);
        #(phase);
        enable = 1'b1;
        code_before = code;
        done_before = done;
        cmp_en_before = cmp_en;

        next_edge();
        check(code === code_before && done === done_before && cmp_en === cmp_en_before
              && round_en === 1'b0, $sformatf("T=%0d edge 1 holds state", new_target));

        next_edge();
        check(code === 5'd16 && round_en === 1'b1 && cmp_en === 1'b1 && done === 1'b0,
              $sformatf("T=%0d edge 2 starts with code 16", new_target));

        for (int decided = 1; decided <= 4; decided++) begin
            next_edge();
            check(code === partial_code(new_target, decided) && round_en === 1'b1
                  && cmp_en === 1'b1 && done === 1'b0,
                  $sformatf("T=%0d edge %0d trial", new_target, decided + 2));
        end

        next_edge();
        check(code === new_target && done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0,
              $sformatf("T=%0d edge 7 done", new_target));

        next_edge();
        check(code === new_target && done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0,
              $sformatf("T=%0d code held after done", new_target));

        $display("calibration T=%0d phase=%0.1f ns: code=%0d done at edge 7", new_target, phase, code);
    endtask

    task automatic drop_enable;
        #(ClockPeriod / 3);
        enable = 1'b0;
        repeat (3) next_edge();
    endtask

    function automatic realtime phase_of(input int index);
        case (index % 5)
            0: return 0.5;
            1: return 4.0;
            2: return 9.5;
            3: return 13.0;
            default: return 19.5;
        endcase
    endfunction

    logic [4:0] held_code;

    initial begin
        $display("sar_ctrl_tb: reset");
        #3.3;
        rst_n = 1'b0;
        #0.001;
        check(code === 5'd16 && code_n === 5'd15 && done === 1'b0 && round_en === 1'b0
              && cmp_en === 1'b0, "reset values at once");
        repeat (3) @(posedge clk);
        #7.0;
        rst_n = 1'b1;

        next_edge();
        check(cmp_en === 1'b0, "cmp_en low one edge after rst_n rises");
        next_edge();
        check(cmp_en === 1'b0, "cmp_en low two edges after rst_n rises");
        next_edge();
        check(cmp_en === 1'b1 && code === 5'd16 && done === 1'b0 && round_en === 1'b0,
              "cmp_en high on the first edge after internal release");
        repeat (2) next_edge();

        $display("sar_ctrl_tb: corner targets at every phase");
        for (int index = 0; index < 5; index++) begin
            calibrate(5'd0, phase_of(index));
            drop_enable();
            calibrate(5'd15, phase_of(index));
            drop_enable();
            calibrate(5'd16, phase_of(index));
            drop_enable();
            calibrate(5'd31, phase_of(index));
            drop_enable();
        end

        $display("sar_ctrl_tb: every target");
        for (int value = 0; value < 32; value++) begin
            calibrate(value[4:0], phase_of(value));
            drop_enable();
        end

        $display("sar_ctrl_tb: enable held high");
        calibrate(5'd21, 6.0);
        target = 5'd2;
        repeat (6) next_edge();
        check(code === 5'd21 && done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0,
              "no new calibration while enable stays high");
        enable = 1'b0;
        repeat (3) next_edge();
        check(code === 5'd21 && done === 1'b1, "falling enable leaves code and done");

        $display("sar_ctrl_tb: new calibration straight after done");
        calibrate(5'd7, 2.0);
        #(ClockPeriod / 2);
        enable = 1'b0;
        next_edge();
        calibrate(5'd26, 15.0);
        drop_enable();

        $display("sar_ctrl_tb: test_load while idle");
        test_code = 5'd3;
        #(ClockPeriod / 4);
        test_load = 1'b1;
        for (int step = 0; step < 6; step++) begin
            next_edge();
            check(code === test_code && code_n === ~test_code && done === 1'b1 && round_en === 1'b0,
                  $sformatf("test_load follows test_code %0d", test_code));
            test_code = test_code * 5'd7 + 5'd11;
        end
        held_code = code;
        #(ClockPeriod / 4);
        test_load = 1'b0;
        repeat (3) next_edge();
        check(code === held_code && done === 1'b1 && round_en === 1'b0, "code held after test_load");

        $display("sar_ctrl_tb: test_load abandons a calibration");
        target = 5'd12;
        @(posedge clk);
        #3.0;
        enable = 1'b1;
        repeat (4) next_edge();
        check(round_en === 1'b1 && done === 1'b0, "calibration under way");
        test_code = 5'd27;
        test_load = 1'b1;
        next_edge();
        check(code === 5'd27 && round_en === 1'b0 && done === 1'b0, "calibration abandoned");
        test_load = 1'b0;
        repeat (6) next_edge();
        check(code === 5'd27 && round_en === 1'b0 && done === 1'b0, "abandoned calibration stays stopped");
        drop_enable();
        calibrate(5'd12, 11.0);
        drop_enable();

        $display("sar_ctrl_tb: enable edge during test_load");
        test_code = 5'd5;
        test_load = 1'b1;
        next_edge();
        enable = 1'b1;
        repeat (4) next_edge();
        check(code === 5'd5 && round_en === 1'b0 && done === 1'b1, "start dropped while test_load is high");
        test_load = 1'b0;
        repeat (8) next_edge();
        check(code === 5'd5 && round_en === 1'b0 && done === 1'b1, "no late start after test_load");
        drop_enable();

        $display("sar_ctrl_tb: reset during a calibration");
        target = 5'd9;
        @(posedge clk);
        #4.0;
        enable = 1'b1;
        repeat (4) next_edge();
        #5.2;
        rst_n = 1'b0;
        #0.001;
        check(code === 5'd16 && code_n === 5'd15 && done === 1'b0 && round_en === 1'b0
              && cmp_en === 1'b0, "reset values at once during a calibration");
        repeat (2) next_edge();
        #4.0;
        rst_n = 1'b1;
        target = 5'd30;
        repeat (2) next_edge();
        check(cmp_en === 1'b0 && round_en === 1'b0, "still in reset two edges after rst_n rises");
        next_edge();
        check(cmp_en === 1'b1 && round_en === 1'b0, "cmp_en rises after release with enable high");
        next_edge();
        check(code === 5'd16 && round_en === 1'b1 && done === 1'b0, "enable held through reset starts");
        repeat (4) next_edge();
        check(done === 1'b0 && round_en === 1'b1, "no done before edge 7");
        next_edge();
        check(code === 5'd30 && done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0,
              "calibration after reset ends on edge 7");
        repeat (4) next_edge();
        check(code === 5'd30 && done === 1'b1, "only one calibration after reset");
        drop_enable();

        check(complement_errors == 0, "code_n is the complement of code throughout");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $fatal(1, "sar_ctrl_tb failed");
        end
        $finish(0);
    end

endmodule
