// d_cosim wrapper of lulvga_sequencer; the first bridge node of a vector is its MSB
`timescale 1ns / 1ps

module lulvga_sequencer_cosim (
    input  logic [7:0]  inputs,   // clk, rst_n, code[5:0]
    output logic [26:0] outputs   // coarse_hi, fine_sel[21:0], miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f
);

    lulvga_sequencer sequencer (
        .clk          (inputs[7]),
        .rst_n        (inputs[6]),
        .code         (inputs[5:0]),
        .coarse_hi    (outputs[26]),
        .fine_sel     (outputs[25:4]),
        .miller_low_c (outputs[3]),
        .loop_bypass_c(outputs[2]),
        .miller_low_f (outputs[1]),
        .loop_bypass_f(outputs[0])
    );

endmodule
