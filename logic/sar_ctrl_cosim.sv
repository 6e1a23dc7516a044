// SAR controller co-simulation wrapper

`timescale 1ns/1ps

// d_cosim element k drives or reads bit (width - 1 - k), so the lists read MSB first
// inputs  [clk rst_n enable test_load test_code4 .. test_code0 cmp_out pd]   = d_in[10:0]
// outputs [code4 .. code0 code_n4 .. code_n0 round_en cmp_en done
//          pd_analog pd_analog_n]                                          = d_out[14:0]
module sar_ctrl_cosim (
    input  logic [10:0] d_in,
    output logic [14:0] d_out
);

    logic [10:0] held;

    // Keep the last defined level of each input
    task automatic sample_inputs;
        for (int index = 0; index < 11; index++) begin
            if (!$isunknown(d_in[index])) begin
                held[index] = d_in[index];
            end
        end
    endtask

    // adc_bridge reports x between in_low and in_high, and a 0-x-1 edge
    // would clock the flops twice. Holding the last 0 or 1 turns the two
    // thresholds into hysteresis instead. The first sample waits one delta
    // because ivlng sets the inputs before any process starts, and a low
    // rst_n must still reach the core as a falling edge at time 0.
    initial begin
        #0 sample_inputs();
        forever begin
            @(d_in) sample_inputs();
        end
    end

    sar_ctrl core (
        .clk         (held[10]),
        .rst_n       (held[9]),
        .enable      (held[8]),
        .test_load   (held[7]),
        .test_code   (held[6:2]),
        .cmp_out     (held[1]),
        .pd          (held[0]),
        .code        (d_out[14:10]),
        .code_n      (d_out[9:5]),
        .round_en    (d_out[4]),
        .cmp_en      (d_out[3]),
        .done        (d_out[2]),
        .pd_analog   (d_out[1]),
        .pd_analog_n (d_out[0])
    );

endmodule
