// Sequential part for the ngspice cosimulation
`timescale 1ns / 1ps

module ocarect_seq_cosim (
    input  wire [4:0] inputs,
    output wire [1:0] outputs
);
    // Take the bits in the order of the d_cosim instance, whose first node is the top bit of each vector
    ocarect_seq seq (
        .ca(inputs[4]), .cb(inputs[3]), .pwm(inputs[2]), .rst_n(inputs[1]), .trim_dn(inputs[0]),
        .run(outputs[1]), .light(outputs[0])
    );
endmodule
