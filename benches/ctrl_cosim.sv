`timescale 1ns/1ps

// ldo_ctrl with one input and one output vector, as ngspice's d_cosim takes it
module ctrl_cosim (
    input  logic [3:0] inputs,    // clk, rst_n, en_req, range_req
    output logic [4:0] outputs    // en, hi[1], hi[0], range_done, ready
);

    ldo_ctrl controller (
        .clk        (inputs[3]),
        .rst_n      (inputs[2]),
        .en_req     (inputs[1]),
        .range_req  (inputs[0]),
        .en         (outputs[4]),
        .hi         (outputs[3:2]),
        .range_done (outputs[1]),
        .ready      (outputs[0])
    );

endmodule
