// Double-balanced mixer as a cubic RF path commutated by a smooth LO limiter, with the IF pole.
module venmix_mixer_model #(
    parameter integer LO_POINTS = 4096      // points of the start-up Fourier sum
) (
    input  wire      sample,
    input  wire real step_s,
    input  wire real rf_p,                  // RFP (V)
    input  wire real rf_n,                  // RFN (V)
    input  wire real lo,                    // unit LO, cos(w_lo t)
    input  wire real a1,                    // V/V
    input  wire real a3,                    // V/V^3
    input  wire real if_pole_hz,
    input  wire real lo_amplitude_v,        // differential LO amplitude (V)
    input  wire real lo_switch_v,
    output real      y                      // differential IF (V)
);

  localparam real PI = 3.14159265358979323846;

  real s1, g1, g3, c;
  real u, s, mixed, mixed_last = 0.0;

  // LO FUNDAMENTAL
  function automatic real fundamental(input real amplitude_v, input real switch_v);
    real sum, theta;
    sum = 0.0;
    for (int k = 0; k < LO_POINTS; k++) begin
      theta = 2.0 * PI * k / LO_POINTS;
      sum += $tanh(amplitude_v * $cos(theta) / switch_v) * $cos(theta);
    end
    return 2.0 * sum / LO_POINTS;
  endfunction

  // NORMALISED COEFFICIENTS
  // Dividing by s1/2 makes the IF amplitude a1 A + (3/4) a3 A^3 for an RF tone of amplitude A.
  // The bilinear map is prewarped to place the pole exactly.
  always @(a1, a3, lo_amplitude_v, lo_switch_v, if_pole_hz, step_s) begin
    if (lo_switch_v > 0.0) begin
      s1 = fundamental(lo_amplitude_v, lo_switch_v);
      g1 = 2.0 * a1 / s1;
      g3 = 2.0 * a3 / s1;
    end
    if (if_pole_hz * step_s >= 0.5)
      $fatal(1, "IF pole at %g Hz lies above the Nyquist frequency of a %g s step", if_pole_hz, step_s);
    c = $tan(PI * if_pole_hz * step_s);
  end

  // COMMUTATION AND IF POLE
  always @(posedge sample) begin
    u = rf_p - rf_n;
    s = $tanh(lo_amplitude_v * lo / lo_switch_v);
    mixed = (g1 * u + g3 * u * u * u) * s;
    y <= ((1.0 - c) * y + c * (mixed + mixed_last)) / (1.0 + c);
    mixed_last = mixed;
  end

endmodule
