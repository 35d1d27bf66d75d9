// Cubic LNA from the available source voltage to OUT.
module venmix_lna_model (
    input  wire real x,   // available source voltage (V)
    input  wire real a1,  // V/V
    input  wire real a3,  // V/V^3
    output wire real y    // OUT (V)
);

  assign y = a1 * x + a3 * x * x * x;

endmodule
