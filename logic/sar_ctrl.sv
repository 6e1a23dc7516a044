// SAR trim controller

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       test_load,
    input  logic [4:0] test_code,
    input  logic       cmp_out,
    input  logic       pd,
    output logic [4:0] code,
    output logic [4:0] code_n,
    output logic       round_en,
    output logic       cmp_en,
    output logic       done,
    output logic       pd_analog,
    output logic       pd_analog_n
);

    localparam logic [4:0] MidCode = 5'b10000;

    logic       reset_meta;
    logic       reset_sync_n;
    logic       enable_meta;
    logic       enable_sync;
    logic       pd_meta;
    logic       pd_sync;
    logic       released;
    logic       comparator_on;
    logic [4:0] trial;
    logic [4:0] next_code;
    logic       start;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Synchronise enable
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // Synchronise power-down
    // These flops take rst_n itself, so pd_sync is valid on the edge that releases the search,
    // and an enable held high through reset cannot start a search while pd is high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    assign start = enable_meta & ~enable_sync;

    // Decide the trial bit and set the next one
    always_comb begin
        next_code = (cmp_out ? code & ~trial : code) | (trial >> 1);
    end

    // Run the search
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            released      <= 1'b0;
            trial         <= '0;
            code          <= MidCode;
            code_n        <= ~MidCode;
            round_en      <= 1'b0;
            comparator_on <= 1'b0;
            done          <= 1'b0;
        end else begin
            released      <= 1'b1;
            if (!released) begin
                comparator_on <= 1'b1;
            end

            if (test_load) begin
                trial         <= '0;
                code          <= test_code;
                code_n        <= ~test_code;
                round_en      <= 1'b0;
            end else if (pd_sync) begin
                trial         <= '0;
                round_en      <= 1'b0;
            end else if (start) begin
                trial         <= MidCode;
                code          <= MidCode;
                code_n        <= ~MidCode;
                round_en      <= 1'b1;
                comparator_on <= 1'b1;
                done          <= 1'b0;
            end else if (trial != '0) begin
                trial         <= trial >> 1;
                code          <= next_code;
                code_n        <= ~next_code;
                if (trial[0]) begin
                    round_en      <= 1'b0;
                    comparator_on <= 1'b0;
                    done          <= 1'b1;
                end
            end
        end
    end

    // Power down the analog at once
    // pd reaches the bias switches and the comparator without a clock edge, so the IP powers
    // down even while clk is stopped.
    assign pd_analog   = pd;
    assign pd_analog_n = ~pd;
    assign cmp_en      = comparator_on & ~pd;

endmodule
