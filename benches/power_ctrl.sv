// Control logic on one input and one output vector, for the power bench's co-simulation.

// The Icarus shim steps the logic in the global time unit, which is 1 s without this line.
`timescale 1ns / 1ps

module power_ctrl (
    input  logic [3:0] pins_in,   // CLK RST_N EN GAIN_LOW
    output logic [4:0] pins_out   // BIAS_EN RF_EN LOW_GAIN READY, then EN echoed
);

    // EN comes back on the last bit, so the bench can check the vector bit order
    assign pins_out[0] = pins_in[1];

    venmix_ctrl ctrl (
        .CLK(pins_in[3]),
        .RST_N(pins_in[2]),
        .EN(pins_in[1]),
        .GAIN_LOW(pins_in[0]),
        .BIAS_EN(pins_out[4]),
        .RF_EN(pins_out[3]),
        .LOW_GAIN(pins_out[2]),
        .READY(pins_out[1])
    );

endmodule
