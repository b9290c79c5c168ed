// Timed real-number behavioural model of the Rebanto driver: source EMF in, voltage across the 100 ohm load out.
//
// Equations (vs the differential source EMF, vo the differential voltage across the 100 ohm load, volts):
//
//   1. AM-AM law, memoryless and odd, on u = vs:
//        y(u) = a1 u + a3 u^3 + a5 u^5                       for |u| <= us
//        y(u) = sign(u) y(us)                                for |u| >  us
//      us is the law's first extremum, the smallest root u > 0 of dy/du = a1 + 3 a3 u^2 + 5 a5 u^4 = 0
//      (from the quadratic 5 a5 x^2 + 3 a3 x + a1 = 0 in x = u^2, smallest positive real root), or umax, the
//      largest drive that the law was fitted to, whichever is smaller: past it the polynomial is not the
//      driver's law, so the model holds its output rather than let a fifth-order term run away.
//   2. Band response about f0, unity gain at f0:
//        H(s) = (w0 / q) s / (s^2 + (w0 / q) s + w0^2),      w0 = 2 pi f0
//      discretised by the bilinear transform s = K (z - 1) / (z + 1), K = w0 / tan(w0 DT / 2) (prewarped at f0,
//      so that H is exactly 1 at f0). With t = tan(w0 DT / 2) and D = 1 + t / q + t^2:
//        b[n] = g (y[n] - y[n-2]) - c1 b[n-1] - c2 b[n-2],
//        g = (t / q) / D,  c1 = 2 (t^2 - 1) / D,  c2 = (1 - t / q + t^2) / D
//   3. Group delay tau: vo[n] = b[n - N], N = round(tau / DT).
//
// Sampling: the model takes sample n of vs at (n + 1/2) DT, half a step after the grid time n DT, so that a source
// that changes on the grid is read without a race; vo[n] is ready from (n + 1/2) DT until (n + 3/2) DT.
// Parameters come from plusargs +a1= +a3= +a5= +umax= +f0= +q= +tau= (volts, hertz, seconds); a missing one is
// fatal.
// Nothing is fitted here.

module rebanto_model #(
    parameter real DT = 1e-12,            // the step, s (1 ps: 400 steps a cycle at 2.45 GHz)
    parameter int  N_DELAY_MAX = 16384    // delay line length: tau up to 16.383 ns at 1 ps steps
) (
    input  real vs,                       // differential source EMF, V
    output real vo                        // differential voltage across the 100 ohm load, V
);
  timeunit 1ps;
  timeprecision 1fs;                      // 1 ps steps and their halves are exact

  localparam real PI = 3.14159265358979323846;
  localparam real HALF = DT / 2.0e-12;    // half a step in time units (ps)

  real a1, a3, a5, umax, f0, q, tau;      // plusargs
  real us, ys;                            // where the law is held (the first extremum or umax) and its value
  real g, c1, c2;                         // band-pass coefficients
  int  n_delay;                           // delay in samples

  // ---- parameters, the extremum and the coefficients (evaluation, once)
  function automatic real smallest_positive_root(input real qa, input real qb, input real qc);
    // smallest real root x > 0 of qa x^2 + qb x + qc = 0; -1 when there is none
    real disc, r, x1, x2;
    if (qa == 0.0) return (qb != 0.0 && -qc / qb > 0.0) ? -qc / qb : -1.0;
    disc = qb * qb - 4.0 * qa * qc;
    if (disc < 0.0) return -1.0;
    r  = -0.5 * (qb + ((qb < 0.0) ? -$sqrt(disc) : $sqrt(disc)));   // the root pair without cancellation
    x1 = (r != 0.0) ? r / qa : 0.0;
    x2 = (r != 0.0) ? qc / r : 0.0;
    if (x1 > 0.0 && (x2 <= 0.0 || x1 < x2)) return x1;
    return (x2 > 0.0) ? x2 : -1.0;
  endfunction

  function automatic real poly(input real u);
    return u * (a1 + u * u * (a3 + u * u * a5));
  endfunction

  function automatic real law(input real u);
    if (us >= 0.0 && u > us) return ys;
    if (us >= 0.0 && u < -us) return -ys;
    return poly(u);
  endfunction

  initial begin : setup
    real x, t, d;
    if (!$value$plusargs("a1=%f", a1))  $fatal(1, "rebanto_model: missing plusarg +a1=");
    if (!$value$plusargs("a3=%f", a3))  $fatal(1, "rebanto_model: missing plusarg +a3=");
    if (!$value$plusargs("a5=%f", a5))  $fatal(1, "rebanto_model: missing plusarg +a5=");
    if (!$value$plusargs("umax=%f", umax)) $fatal(1, "rebanto_model: missing plusarg +umax=");
    if (!(umax > 0.0)) $fatal(1, "rebanto_model: umax = %g, must be positive", umax);
    if (!$value$plusargs("f0=%f", f0))  $fatal(1, "rebanto_model: missing plusarg +f0=");
    if (!$value$plusargs("q=%f", q))    $fatal(1, "rebanto_model: missing plusarg +q=");
    if (!$value$plusargs("tau=%f", tau)) $fatal(1, "rebanto_model: missing plusarg +tau=");
    if (!(f0 > 0.0 && f0 < 0.5 / DT)) $fatal(1, "rebanto_model: f0 = %g Hz outside (0, %g) Hz", f0, 0.5 / DT);
    if (!(q > 0.0)) $fatal(1, "rebanto_model: q = %g, must be positive", q);
    if (!(tau >= 0.0 && tau / DT + 0.5 < N_DELAY_MAX))
      $fatal(1, "rebanto_model: tau = %g s outside [0, %g) s", tau, (N_DELAY_MAX - 0.5) * DT);
    x  = smallest_positive_root(5.0 * a5, 3.0 * a3, a1);
    us = (x > 0.0 && $sqrt(x) < umax) ? $sqrt(x) : umax;
    ys = poly(us);
    t  = $tan(PI * f0 * DT);              // tan(w0 DT / 2)
    d  = 1.0 + t / q + t * t;
    g  = (t / q) / d;
    c1 = 2.0 * (t * t - 1.0) / d;
    c2 = (1.0 - t / q + t * t) / d;
    n_delay = $rtoi(tau / DT + 0.5);
  end

  // ---- the sampling clock: rising edges at (n + 1/2) DT
  logic clk = 1'b0;
  initial begin : sampling_clock
    #(HALF);
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  // ---- one step: law, band-pass, delay line
  // (all start at 0: a real variable starts at 0.0, an int at 0)
  real y1, y2;                            // law output one and two samples back
  real b1, b2;                            // band-pass output one and two samples back
  real line [0:N_DELAY_MAX-1];            // band-pass output history, written at ptr
  int  ptr;

  always_ff @(posedge clk) begin : step
    real y, b;
    int  rd;
    y  = law(vs);
    b  = g * (y - y2) - c1 * b1 - c2 * b2;
    rd = (ptr >= n_delay) ? ptr - n_delay : ptr - n_delay + N_DELAY_MAX;
    y2 <= y1;
    y1 <= y;
    b2 <= b1;
    b1 <= b;
    line[ptr] <= b;
    ptr <= (ptr == N_DELAY_MAX - 1) ? 0 : ptr + 1;
    vo <= (n_delay == 0) ? b : line[rd];  // line[rd] still holds b[n - n_delay] (0 before it was written)
  end
endmodule
