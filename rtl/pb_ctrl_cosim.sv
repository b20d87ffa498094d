`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, first node first
module pb_ctrl_cosim (
    input  logic [0:4] inputs,
    output logic [0:2] outputs
);

    pb_ctrl gates (
        .CLK   (inputs[0]),
        .RSTN  (inputs[1]),
        .EN    (inputs[2]),
        .RANGE (inputs[3]),
        .BIASOK(inputs[4]),
        .CLKG  (outputs[0]),
        .ENG   (outputs[1]),
        .RSEL  (outputs[2])
    );

endmodule
