// Cubic source-follower IF buffer on the differential IF.
module venmix_ifbuf_model (
    input  wire real x,   // mixer differential IF (V)
    input  wire real a1,  // V/V
    input  wire real a3,  // V/V^3
    output wire real y    // IFOUTP - IFOUTN (V)
);

  assign y = a1 * x + a3 * x * x * x;

endmodule
