// Marchand balun as one complex gain at the carrier on each output.
module venmix_balun_model #(
    parameter real    CARRIER_HZ = 2.45e9,
    parameter integer DEPTH      = 4096     // delay line samples
) (
    input  wire      sample,
    input  wire real step_s,
    input  wire real x,                     // OUT (V)
    input  wire real p_mag,
    input  wire real p_deg,
    input  wire real n_mag,
    input  wire real n_deg,
    output real      y_p,                   // RFP (V)
    output real      y_n                    // RFN (V)
);

  real    line [0:DEPTH-1];
  integer head = 0;
  real    p_delay_s, n_delay_s;
  real    p_gain, n_gain;

  // PHASE AS DELAY
  // Each output lags by its phase taken as a delay within one carrier period, which keeps the
  // magnitude flat in frequency and the phase exact at the carrier. Linear interpolation droops
  // by up to (w0 h)^2/8 at the carrier (7.4e-4 at 5 ps), and the gain divides that out.
  function automatic real lag_s(input real degrees);
    real turns;
    turns = -degrees / 360.0;
    return (turns - $floor(turns)) / CARRIER_HZ;
  endfunction

  function automatic real droop(input real delay_s);
    real fraction, theta;
    fraction = delay_s / step_s - $floor(delay_s / step_s);
    theta = 2.0 * 3.14159265358979323846 * CARRIER_HZ * step_s;
    return $sqrt((1.0 - fraction) ** 2 + fraction ** 2 + 2.0 * fraction * (1.0 - fraction) * $cos(theta));
  endfunction

  function automatic real delayed(input real delay_s);
    integer whole;
    real    fraction;
    whole = $rtoi($floor(delay_s / step_s));
    fraction = delay_s / step_s - whole;
    return (1.0 - fraction) * line[(head - whole + DEPTH) % DEPTH]
         + fraction * line[(head - whole - 1 + DEPTH) % DEPTH];
  endfunction

  always @(step_s, p_mag, p_deg, n_mag, n_deg) begin
    p_delay_s = lag_s(p_deg);
    n_delay_s = lag_s(n_deg);
    if (step_s > 0.0 && 1.0 / (CARRIER_HZ * step_s) + 2.0 > DEPTH)
      $fatal(1, "balun delay line of %0d samples is too short for a %g s step", DEPTH, step_s);
    p_gain = p_mag / droop(p_delay_s);
    n_gain = n_mag / droop(n_delay_s);
  end

  // OUTPUTS
  always @(posedge sample) begin
    head = (head + 1) % DEPTH;
    line[head] = x;
    y_p <= p_gain * delayed(p_delay_s);
    y_n <= n_gain * delayed(n_delay_s);
  end

endmodule
