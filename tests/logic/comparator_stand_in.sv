// Comparator stand-in for the controller testbenches

`timescale 1ns/1ps

module comparator_stand_in #(
    parameter realtime Hold = 1.0
) (
    input  logic       clk,
    input  logic       cmp_en,
    input  logic [4:0] code,
    input  logic [4:0] target,
    output logic       cmp_out
);

    initial cmp_out = 1'b0;

    // Decide while clk is low
    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            cmp_out <= (code > target);
        end
    end

    // Return low in precharge, a hold time after clk rises, and while disabled
    always @(posedge clk) begin
        #(Hold);
        cmp_out <= 1'b0;
    end

    always @(cmp_en) begin
        if (cmp_en !== 1'b1) begin
            cmp_out <= 1'b0;
        end
    end

endmodule
