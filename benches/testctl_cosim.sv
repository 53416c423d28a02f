// testctl with one input and one output vector, as d_cosim needs
`timescale 1ns / 1ps

module testctl_cosim (
    input  logic [5:0] pins_in,
    output logic [3:0] pins_out
);

    testctl controller (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .test_en  (pins_in[2]),
        .win256   (pins_in[3]),
        .dc_read  (pins_in[4]),
        .dout     (pins_in[5]),
        .short    (pins_out[0]),
        .sdo      (pins_out[1]),
        .sdo_valid(pins_out[2]),
        .done     (pins_out[3])
    );

endmodule
