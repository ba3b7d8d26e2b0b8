`timescale 1ns / 1ps

// one input and one output vector, in the bit order that rtl/seq_cosim.sp gives the bridges
module seq_cosim (
    input  wire [23:0] inputs,
    output wire [2:0]  outputs
);

    seq gates (
        .clk     (inputs[0]),
        .pd      (inputs[1]),
        .alive   (inputs[2]),
        .rising  (inputs[23]),
        .code_x  (inputs[7:3]),
        .code_y  (inputs[12:8]),
        .code_pw (inputs[17:13]),
        .code_hys(inputs[22:18]),
        .clamp   (outputs[0]),
        .boost   (outputs[1]),
        .ready   (outputs[2])
    );

endmodule
