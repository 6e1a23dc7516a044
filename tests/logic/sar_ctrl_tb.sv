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
    logic       pd = 1'b0;
    logic       pd_analog;
    logic       pd_analog_n;
    logic       clock_running = 1'b1;

    logic [4:0] target = '0;
    int         passed = 0;
    int         failed = 0;
    int         complement_errors = 0;
    int         power_errors = 0;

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

    always #(ClockPeriod / 2) clk = clock_running ? ~clk : clk;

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

    // Check the power-down outputs on every change of pd and of the comparator enable
    always @(pd or pd_analog or pd_analog_n or cmp_en) begin
        #0.001;
        if (pd_analog !== pd || pd_analog_n !== ~pd || (pd && cmp_en !== 1'b0)) begin
            power_errors++;
            $display("  FAIL pd=%b gives pd_analog=%b pd_analog_n=%b cmp_en=%b at %0t",
                     pd, pd_analog, pd_analog_n, cmp_en, $realtime);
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

    task automatic raise_pd;
        #(ClockPeriod / 4);
        pd = 1'b1;
        #0.001;
        check(pd_analog === 1'b1 && pd_analog_n === 1'b0 && cmp_en === 1'b0, "power-down at once");
    endtask

    task automatic drop_pd;
        #(ClockPeriod / 4);
        pd = 1'b0;
        #0.001;
        check(pd_analog === 1'b0 && pd_analog_n === 1'b1, "power-up at once");
    endtask

    // Check that code, done and round_en stay put over a number of edges
    task automatic hold_for(input int edges, input logic [4:0] held, input logic held_done, input string what);
        int moved;
        moved = 0;
        repeat (edges) begin
            next_edge();
            if (code !== held || code_n !== ~held || done !== held_done || round_en !== 1'b0) begin
                moved++;
            end
        end
        check(moved == 0, $sformatf("%s: code %0d and done %0d held for %0d edges", what, held, held_done, edges));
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

        $display("sar_ctrl_tb: pd during a search");
        target = 5'd11;
        @(posedge clk);
        #3.0;
        enable = 1'b1;
        repeat (4) next_edge();
        check(round_en === 1'b1 && done === 1'b0 && code === partial_code(5'd11, 2), "search under way before pd");
        raise_pd();
        repeat (3) next_edge();
        held_code = code;
        check(round_en === 1'b0 && done === 1'b0, "search abandoned on the third edge after pd");
        hold_for(10, held_code, 1'b0, "abandoned search in power-down");
        drop_pd();
        check(cmp_en === 1'b1, "comparator enabled again after pd, no done yet");
        hold_for(10, held_code, 1'b0, "no calibration after pd falls");
        drop_enable();
        calibrate(5'd11, 7.0);
        drop_enable();

        $display("sar_ctrl_tb: pd within a clock after enable");
        target = 5'd3;
        @(posedge clk);
        #2.0;
        enable = 1'b1;
        #4.0;
        pd = 1'b1;
        repeat (3) next_edge();
        check(code === 5'd16 && round_en === 1'b0 && done === 1'b0 && cmp_en === 1'b0,
              "search started on edge 2 and abandoned on edge 3");
        hold_for(8, 5'd16, 1'b0, "started search held in power-down");
        drop_pd();
        hold_for(8, 5'd16, 1'b0, "no calibration after pd falls with enable high");
        drop_enable();
        calibrate(5'd3, 12.0);

        $display("sar_ctrl_tb: pd after done");
        raise_pd();
        hold_for(10, 5'd3, 1'b1, "calibrated code in power-down");
        drop_enable();
        hold_for(3, 5'd3, 1'b1, "enable falling in power-down");
        drop_pd();
        hold_for(10, 5'd3, 1'b1, "calibrated code after pd falls");

        $display("sar_ctrl_tb: enable rising in power-down");
        raise_pd();
        repeat (2) next_edge();
        target = 5'd28;
        enable = 1'b1;
        hold_for(8, 5'd3, 1'b1, "enable edge dropped in power-down");
        drop_pd();
        hold_for(8, 5'd3, 1'b1, "no late start after pd falls");
        drop_enable();
        calibrate(5'd28, 17.0);
        drop_enable();

        $display("sar_ctrl_tb: enable rising after pd falls");
        raise_pd();
        repeat (4) next_edge();
        drop_pd();
        repeat (2) next_edge();
        calibrate(5'd19, 1.0);
        drop_enable();

        $display("sar_ctrl_tb: test_load during pd");
        raise_pd();
        test_code = 5'd9;
        next_edge();
        test_load = 1'b1;
        for (int step = 0; step < 5; step++) begin
            next_edge();
            check(code === test_code && code_n === ~test_code && done === 1'b1 && round_en === 1'b0
                  && cmp_en === 1'b0, $sformatf("test_load in power-down follows test_code %0d", test_code));
            test_code = test_code * 5'd5 + 5'd3;
        end
        held_code = code;
        #(ClockPeriod / 4);
        test_load = 1'b0;
        hold_for(6, held_code, 1'b1, "loaded code in power-down");
        drop_pd();
        hold_for(6, held_code, 1'b1, "loaded code after pd falls");

        $display("sar_ctrl_tb: pd with the clock stopped");
        @(negedge clk);
        clock_running = 1'b0;
        #30.0;
        raise_pd();
        #50.0;
        check(code === held_code && done === 1'b1, "code held with the clock stopped");
        drop_pd();
        #30.0;
        clock_running = 1'b1;
        hold_for(4, held_code, 1'b1, "code held once the clock runs again");

        $display("sar_ctrl_tb: reset during pd");
        raise_pd();
        enable = 1'b1;
        repeat (2) next_edge();
        #3.0;
        rst_n = 1'b0;
        #0.001;
        check(code === 5'd16 && done === 1'b0 && round_en === 1'b0 && cmp_en === 1'b0
              && pd_analog === 1'b1 && pd_analog_n === 1'b0, "reset values in power-down");
        repeat (2) next_edge();
        rst_n = 1'b1;
        hold_for(10, 5'd16, 1'b0, "enable held through reset starts nothing in power-down");
        check(cmp_en === 1'b0, "comparator off in power-down after reset");
        drop_pd();
        check(cmp_en === 1'b1, "comparator on once pd falls after reset");
        hold_for(8, 5'd16, 1'b0, "no calibration after pd falls with enable high");
        drop_enable();

        $display("sar_ctrl_tb: pd falling during reset");
        target = 5'd22;
        raise_pd();
        enable = 1'b1;
        next_edge();
        rst_n = 1'b0;
        repeat (2) next_edge();
        drop_pd();
        next_edge();
        #3.0;
        rst_n = 1'b1;
        repeat (2) next_edge();
        check(cmp_en === 1'b0 && round_en === 1'b0, "still in reset two edges after rst_n rises");
        next_edge();
        check(cmp_en === 1'b1 && round_en === 1'b0, "cmp_en rises after release");
        next_edge();
        check(code === 5'd16 && round_en === 1'b1 && done === 1'b0, "enable held through reset starts");
        repeat (5) next_edge();
        check(code === 5'd22 && done === 1'b1 && round_en === 1'b0 && cmp_en === 1'b0,
              "calibration after reset ends on edge 7");
        drop_enable();

        check(complement_errors == 0, "code_n is the complement of code throughout");
        check(power_errors == 0, "pd_analog, pd_analog_n and cmp_en follow pd throughout");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $fatal(1, "sar_ctrl_tb failed");
        end
        $finish(0);
    end

endmodule
