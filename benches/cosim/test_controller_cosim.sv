// test_controller for d_cosim

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because it reorders separate ports
module test_controller_cosim (
    input  logic [2:0] pins,
    output logic [2:0] controls
);

    test_controller controller (
        .test_en  (pins[2]),
        .test_clk (pins[1]),
        .test_data(pins[0]),
        .sel_div  (controls[2]),
        .sel_mod  (controls[1]),
        .mod_force(controls[0])
    );

endmodule
