// Control logic on one input and one output vector, for the power bench's co-simulation.

// The Icarus shim steps the logic in the global time unit, which is 1 s without this line.
`timescale 1ns / 1ps

module power_ctrl #(
    parameter int BIAS_CYCLES = 0,  // 0 keeps the logic's own count
    parameter int RF_CYCLES = 0     // 0 keeps the logic's own count
) (
    input  logic [3:0] pins_in,   // CLK RST_N EN GAIN_LOW
    output logic [4:0] pins_out   // BIAS_EN RF_EN LOW_GAIN READY, then EN echoed
);

    // EN comes back on the last bit, so the bench can check the vector bit order
    assign pins_out[0] = pins_in[1];

    if (BIAS_CYCLES > 0 && RF_CYCLES > 0) begin : counted
        venmix_ctrl #(
            .BIAS_CYCLES(BIAS_CYCLES),
            .RF_CYCLES(RF_CYCLES)
        ) ctrl (
            .CLK(pins_in[3]),
            .RST_N(pins_in[2]),
            .EN(pins_in[1]),
            .GAIN_LOW(pins_in[0]),
            .BIAS_EN(pins_out[4]),
            .RF_EN(pins_out[3]),
            .LOW_GAIN(pins_out[2]),
            .READY(pins_out[1])
        );
    end else begin : as_built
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
    end

endmodule
