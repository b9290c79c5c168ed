// Timed real-number behavioural model of the Rebanto driver, complex envelope: the law of model/rebanto_model.sv on
// the envelope referred to the carrier FC_HZ, one sample a clock period DT_S (1 ns), for transmitter simulations.
//
// Signals, on the 100 ohm differential fixture (volts): the source EMF u(t) = Re{(i_in + j q_in) exp(j 2 pi FC_HZ t)},
// the voltage across the 100 ohm load Re{(i_out + j q_out) exp(j 2 pi FC_HZ t)}. Write x = i_in + j q_in.
//
//   1. Envelope A = |x| (V peak).
//   2. Fast complex gain G(A), the describing function, a table on A_k = k A_MAX_V / (G_N - 1), linear between grid
//      points in magnitude (G_GAIN_VV) and phase (G_PHASE_RAD); past A_MAX_V (the valid range) the model warns
//      once and holds the output amplitude and phase of A_MAX_V: |G(A)| A = G_GAIN_VV[G_N-1] A_MAX_V.
//   3. Slow factor M(s): s is P_av = A^2 / 800 W through ds/dt = (P_av - s) / TAU_S, s = 0 at reset, discretised
//      exactly for P_av linear between samples (first-order hold), a = exp(-DT_S / TAU_S):
//        s[n] = a s[n-1] + b0 P_av[n] + b1 P_av[n-1],  b0 = 1 - (1 - a) TAU_S / DT_S,  b1 = (1 - a) TAU_S / DT_S - a
//        M(s) = 10^((M_DB_PER_W s + M_DB_PER_W2 s^2) / 20) exp(j (M_RAD_PER_W s + M_RAD_PER_W2 s^2)),
//      held at M(S_MAX_W) past S_MAX_W (with one warning).
//   4. w = M(s) G(A) x.
//   5. Band. The band-pass H(s) = (w0/Q) s / (s^2 + (w0/Q) s + w0^2), w0 = 2 pi F0_HZ, has the poles
//      p = -w0/(2Q) + j w0 sqrt(1 - 1/(4 Q^2)) and p*, with the residues r = (w0/Q) p / (p - p*) and r*. About the
//      carrier wc = 2 pi FC_HZ its baseband equivalent is H(sb + j wc) = r / (sb + j wc - p) + r* / (sb + j wc - p*);
//      the model keeps the near pole and takes the far one at its value at the carrier:
//        Hb(sb) = [ r / (sb - lam) + kf ] / |H(j wc)|,  lam = p - j wc,  kf = r* / (j wc - p*)
//      so Hb(0) = H(j wc) / |H(j wc)|, exactly unit magnitude at FC_HZ with the band's phase there, as in the
//      passband model. Approximation: at FC_HZ +- 50 MHz, |Hb| and arg Hb stay within 0.007 dB and 0.004 rad of the
//      passband H(f) / |H(FC_HZ)| for F0_HZ 2.2 to 2.7 GHz and Q 1 to 100, within 0.06 dB and 0.005 rad for any
//      F0_HZ of 1 to 10 GHz; it fails as Q nears 1/2, where the two poles meet (1.5 dB at Q 0.499), so this variant
//      refuses Q below 1 (the passband model takes Q from 0.3).
//      The pole term is discretised exactly for w linear between samples (first-order hold), al = exp(lam DT_S):
//        v[n] = al v[n-1] + e0 w[n] + e1 w[n-1],  e1 = al/lam - (al - 1)/(lam^2 DT_S),  e0 = (al - 1)/lam - e1
//        y[n] = (r v[n] + kf w[n]) / |H(j wc)|
//   6. Delay DELAY_S: a carrier phase rotation and a fractional envelope delay, linear between samples:
//        out[n] = exp(-j wc DELAY_S) ((1 - fd) y[n - nd] + fd y[n - nd - 1]),  DELAY_S / DT_S = nd + fd
//   Band and delay together, against the passband model's H(f) / |H(FC_HZ)| exp(-j 2 pi f DELAY_S) at DT_S = 1 ns
//   (from these equations, F0_HZ 1 to 10 GHz, Q 1 to 100, any fd): exact at FC_HZ; within 0.016 dB and 0.001 rad
//   over FC_HZ +- 10 MHz; within 0.19 dB and 0.006 rad over +- 50 MHz, where the hold's droop (about sinc^2 of
//   f DT_S, 0.07 dB at 50 MHz) and the delay's linear interpolation (up to 0.11 dB at fd = 1/2) add to the
//   near-pole error above.
//
// Ports and timing. clk: one sample a rising edge; its period must be DT_S (checked at every edge while the model
// runs: more than 1 % off stops the simulation). rst_n: active low, asserted asynchronously, released at the next
// rising edge: every state to zero (s = 0, the band and delay empty). en: sampled at each rising edge; low is the
// driver off: outputs 0, every state to zero, as in reset. The outputs are registered at the rising edge from the
// inputs sampled at that edge (out[n] answers x[n]). valid rises with the first edge at which WARMUP_S (default
// 500 ns, above the driver's power-up time after its supply and iref arrive: the tran bench's t_powerup_ns, in the
// datasheet) has passed since reset release with en high, that is the edge whose sample index k since then has
// k DT_S >= WARMUP_S; while valid is low the outputs are 0, and the states run from the input meanwhile.
//
// Parameters: as rebanto_model, from the same file: rebanto_env #(`include "rebanto_tt.svh") u_driver (...);
// checked at elaboration, and a plusarg under PLUSARG_PREFIX overrides a scalar of the law (+rebanto_TAU_S=2.1e-8),
// checked at time 0; WARMUP_S is overridden likewise. Tables: see model/rebanto_model.sv.

module rebanto_env #(
    parameter real   DT_S          = 1e-9,       // s, the clock period: one sample a period
    parameter real   WARMUP_S      = 500e-9,     // s, from reset release with en high to valid
    parameter real   FC_HZ         = -1.0e300,   // Hz, the carrier at which the law was measured
    parameter real   F0_HZ         = -1.0e300,   // Hz, band-pass centre
    parameter real   Q             = -1.0e300,   // band-pass quality factor
    parameter real   DELAY_S       = -1.0e300,   // s, pure delay
    parameter real   A_MAX_V       = -1.0e300,   // V, envelope amplitude (EMF, peak) of the last table point
    parameter int    G_N           = 0,          // points of the table, 4 to 64
    parameter real   G_GAIN_VV   [64] = '{default: -1.0e300},   // V/V, |G(A_k)|
    parameter real   G_PHASE_RAD [64] = '{default: -1.0e300},   // rad, arg G(A_k), G_PHASE_RAD[0] = 0
    parameter real   TAU_S         = -1.0e300,   // s, time constant of the slow low-pass
    parameter real   M_DB_PER_W    = -1.0e300,   // dB/W
    parameter real   M_DB_PER_W2   = -1.0e300,   // dB/W^2
    parameter real   M_RAD_PER_W   = -1.0e300,   // rad/W
    parameter real   M_RAD_PER_W2  = -1.0e300,   // rad/W^2
    parameter real   S_MAX_W       = -1.0e300,   // W, valid range of s
    parameter string PLUSARG_PREFIX = "rebanto_"
) (
    input  logic clk,                            // one sample a rising edge, period DT_S
    input  logic rst_n,                          // active low: asynchronous assert, release at the next edge
    input  logic en,                             // low: the driver off, outputs 0
    input  real  i_in,                           // V, source EMF envelope, in phase
    input  real  q_in,                           // V, source EMF envelope, quadrature
    output real  i_out,                          // V, envelope across the 100 ohm load, in phase
    output real  q_out,                          // V, envelope across the 100 ohm load, quadrature
    output logic valid                           // high once warm-up has passed; outputs 0 while low
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real UNSET = -1.0e300;
  localparam int  G_N_MAX = 64;
  localparam int  N_LINE = $rtoi(20e-9 / DT_S) + 4;      // delay line: DELAY_S up to 20 ns

  typedef struct {
    real re;
    real im;
  } cplx_t;

  function automatic cplx_t cx(input real re, input real im);
    cplx_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic cplx_t cmul(input cplx_t a, input cplx_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic cplx_t cdiv(input cplx_t a, input cplx_t b);
    real d;
    d = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
  endfunction

  function automatic cplx_t cadd(input cplx_t a, input cplx_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic cplx_t cscale(input real k, input cplx_t a);
    return cx(k * a.re, k * a.im);
  endfunction

  function automatic cplx_t cexp(input cplx_t a);
    return cx($exp(a.re) * $cos(a.im), $exp(a.re) * $sin(a.im));
  endfunction

  // ---- checks: the same in both variants (rebanto_model, rebanto_env), and in rebanto.modelparams
  function automatic string out_of_range(input string name, input real v, input real lo, input real hi,
                                         input bit lo_open, input string unit, input string hint);
    if (v == UNSET) return $sformatf("parameter %s is not set (its unit: %s)", name, unit);
    if (!(v > -1.0e300 && v < 1.0e300)) return $sformatf("%s = %g is not a finite number (%s)", name, v, unit);
    if (lo_open && !(v > lo) || !lo_open && !(v >= lo) || !(v <= hi)) begin
      if (lo_open)
        return $sformatf("%s = %g is out of range: %s must lie above %g, up to %g %s: %s", name, v, name, lo, hi,
                         unit, hint);
      return $sformatf("%s = %g is out of range: %s must lie from %g to %g %s: %s", name, v, name, lo, hi, unit, hint);
    end
    return "";
  endfunction

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real extreme(input real c1, input real c2, input real s_max);
    // max |c1 s + c2 s^2| over 0 <= s <= s_max: at s_max or at the parabola's vertex
    real m, sv;
    m = absr(c1 * s_max + c2 * s_max * s_max);
    if (c2 != 0.0) begin
      sv = -c1 / (2.0 * c2);
      if (sv > 0.0 && sv < s_max && absr(c1 * sv + c2 * sv * sv) > m) m = absr(c1 * sv + c2 * sv * sv);
    end
    return m;
  endfunction

  function automatic string law_error(input real fc, input real f0, input real q, input real delay,
                                      input real a_max, input real tau, input real mdb1, input real mdb2,
                                      input real mrad1, input real mrad2, input real s_max);
    string e;
    e = out_of_range("FC_HZ", fc, 1e9, 10e9, 0, "Hz", "give frequencies in hertz (2.45 GHz is 2.45e9)");
    if (e == "") e = out_of_range("F0_HZ", f0, 1e9, 10e9, 0, "Hz", "give frequencies in hertz (2.45 GHz is 2.45e9)");
    if (e == "") e = out_of_range("Q", q, 0.3, 100.0, 0, "1", "a plain number");
    if (e == "") e = out_of_range("DELAY_S", delay, 0.0, 20e-9, 0, "s", "give times in seconds (40 ps is 40e-12)");
    if (e == "") e = out_of_range("A_MAX_V", a_max, 0.0, 20.0, 1, "V", "give amplitudes in volts, peak EMF");
    if (e == "") e = out_of_range("TAU_S", tau, 1e-10, 1e-5, 0, "s", "give times in seconds (40 ps is 40e-12)");
    if (e == "") e = out_of_range("M_DB_PER_W", mdb1, -1.0e300, 1.0e300, 0, "dB/W", "");
    if (e == "") e = out_of_range("M_DB_PER_W2", mdb2, -1.0e300, 1.0e300, 0, "dB/W^2", "");
    if (e == "") e = out_of_range("M_RAD_PER_W", mrad1, -1.0e300, 1.0e300, 0, "rad/W", "");
    if (e == "") e = out_of_range("M_RAD_PER_W2", mrad2, -1.0e300, 1.0e300, 0, "rad/W^2", "");
    if (e == "") e = out_of_range("S_MAX_W", s_max, 0.0, 1.0, 1, "W", "give powers in watts (-10 dBm is 1e-4)");
    if (e == "" && extreme(mdb1, mdb2, s_max) > 20.0)
      e = {$sformatf("the slow gain M_DB_PER_W s + M_DB_PER_W2 s^2 reaches %g dB within 0 <= s <= S_MAX_W",
                     extreme(mdb1, mdb2, s_max)), ", more than 20 dB: give the coefficients in dB per watt"};
    if (e == "" && extreme(mrad1, mrad2, s_max) > PI)
      e = {$sformatf("the slow phase M_RAD_PER_W s + M_RAD_PER_W2 s^2 reaches %g rad within 0 <= s <= S_MAX_W",
                     extreme(mrad1, mrad2, s_max)), ", more than pi: give the coefficients in rad per watt"};
    return e;
  endfunction

  function automatic string table_error();
    string e;
    if (G_N == 0) return "parameter G_N is not set (points of the table, 4 to 64)";
    if (G_N < 4 || G_N > G_N_MAX)
      return $sformatf("G_N = %0d is out of range: G_N must lie from 4 to %0d", G_N, G_N_MAX);
    for (int k = 0; k < G_N_MAX; k++) begin
      if (k < G_N) begin
        e = out_of_range($sformatf("G_GAIN_VV[%0d]", k), G_GAIN_VV[k], 0.0, 1000.0, 1, "V/V",
                         "give gains as voltage ratios, not in dB");
        if (e == "") e = out_of_range($sformatf("G_PHASE_RAD[%0d]", k), G_PHASE_RAD[k], -PI, PI, 0, "rad",
                                      "give phases in radians");
        if (e != "") return e;
      end else if (G_GAIN_VV[k] != UNSET || G_PHASE_RAD[k] != UNSET)
        return $sformatf("the table has an entry at index %0d, past G_N = %0d", k, G_N);
    end
    if (G_PHASE_RAD[0] != 0.0)
      return $sformatf("G_PHASE_RAD[0] = %g, must be 0 (phase relative to small signal)", G_PHASE_RAD[0]);
    for (int k = 1; k < G_N; k++)
      if (!(k * G_GAIN_VV[k] > (k - 1) * G_GAIN_VV[k - 1]))
        return $sformatf("G_GAIN_VV is no monotone describing function: A_k G_GAIN_VV[k] falls from k = %0d to %0d",
                         k - 1, k);
    return "";
  endfunction

  function automatic string variant_error(input real dt, input real warmup, input real q);
    string e;
    e = out_of_range("DT_S", dt, 1e-11, 1e-8, 0, "s", "give the clock period in seconds (1 ns is 1e-9)");
    if (e == "") e = out_of_range("WARMUP_S", warmup, 0.0, 1e-5, 0, "s", "give times in seconds (500 ns is 500e-9)");
    if (e == "" && q < 1.0 && q != UNSET)
      e = {$sformatf("Q = %g: the envelope model's band keeps the near pole only", q),
           " and holds its stated error for Q of 1 and more (the passband model takes Q from 0.3)"};
    return e;
  endfunction

  // ---- elaboration: the parameters as given
  localparam string LAW_ERROR = law_error(FC_HZ, F0_HZ, Q, DELAY_S, A_MAX_V, TAU_S, M_DB_PER_W, M_DB_PER_W2,
                                          M_RAD_PER_W, M_RAD_PER_W2, S_MAX_W);
  localparam string TABLE_ERROR = table_error();
  localparam string VARIANT_ERROR = variant_error(DT_S, WARMUP_S, Q);
  if (TABLE_ERROR != "") begin : bad_table
    $fatal(1, "rebanto_env: %s", TABLE_ERROR);
  end
  if (LAW_ERROR != "") begin : bad_law
    $fatal(1, "rebanto_env: %s", LAW_ERROR);
  end
  if (VARIANT_ERROR != "") begin : bad_variant
    $fatal(1, "rebanto_env: %s", VARIANT_ERROR);
  end

  // ---- time 0: the law's scalars (parameters, then any plusarg under the prefix), checked again
  real   fc_hz, f0_hz, q, delay_s, a_max_v, tau_s, m_db_per_w, m_db_per_w2, m_rad_per_w, m_rad_per_w2, s_max_w;
  real   warmup_s;
  string inst;                                   // this instance's name, for its messages
  string overrides;                              // the plusargs taken, for the messages
  bit    ready = 1'b0;                           // set once the constants below are computed

  function automatic bit plusarg(input string name, inout real value, inout string taken);
    // +<PLUSARG_PREFIX><name>=<number> overrides value; a value that is no number is fatal
    string text;
    real v;
    if (!$value$plusargs({PLUSARG_PREFIX, name, "=%s"}, text)) return 0;
    if ($sscanf(text, "%f", v) != 1)
      $fatal(1, "rebanto_env %s: plusarg +%s%s=%s is not a number", inst, PLUSARG_PREFIX, name, text);
    value = v;
    taken = {taken, " +", PLUSARG_PREFIX, name, "=", text};
    return 1;
  endfunction

  real   da, s_a, s_b0, s_b1, fd;
  int    nd, n_warm;
  cplx_t r_n, kf, al, e0, e1, rot;              // band (r_n and kf scaled by 1 / |H(j wc)|), delay rotation

  initial begin : setup
    string e;
    real   w0, wc, alpha, beta;
    cplx_t p, lam, h;
    inst = $sformatf("%m");                      // this block's name, instance.setup: the instance's
    inst = inst.substr(0, inst.len() - 7);
    fc_hz = FC_HZ; f0_hz = F0_HZ; q = Q; delay_s = DELAY_S; a_max_v = A_MAX_V; tau_s = TAU_S;
    m_db_per_w = M_DB_PER_W; m_db_per_w2 = M_DB_PER_W2; m_rad_per_w = M_RAD_PER_W; m_rad_per_w2 = M_RAD_PER_W2;
    s_max_w = S_MAX_W;
    warmup_s = WARMUP_S;
    overrides = "";
    void'(plusarg("FC_HZ", fc_hz, overrides));
    void'(plusarg("F0_HZ", f0_hz, overrides));
    void'(plusarg("Q", q, overrides));
    void'(plusarg("DELAY_S", delay_s, overrides));
    void'(plusarg("A_MAX_V", a_max_v, overrides));
    void'(plusarg("TAU_S", tau_s, overrides));
    void'(plusarg("M_DB_PER_W", m_db_per_w, overrides));
    void'(plusarg("M_DB_PER_W2", m_db_per_w2, overrides));
    void'(plusarg("M_RAD_PER_W", m_rad_per_w, overrides));
    void'(plusarg("M_RAD_PER_W2", m_rad_per_w2, overrides));
    void'(plusarg("S_MAX_W", s_max_w, overrides));
    void'(plusarg("WARMUP_S", warmup_s, overrides));
    e = law_error(fc_hz, f0_hz, q, delay_s, a_max_v, tau_s, m_db_per_w, m_db_per_w2, m_rad_per_w, m_rad_per_w2,
                  s_max_w);
    if (e == "") e = variant_error(DT_S, warmup_s, q);
    if (e != "") $fatal(1, "rebanto_env %s: %s (plusargs:%s)", inst, e, overrides);
    // 2. the table's grid step
    da = a_max_v / (G_N - 1);
    // 3. the slow low-pass, first-order hold
    s_a  = $exp(-DT_S / tau_s);
    s_b0 = 1.0 - (1.0 - s_a) * tau_s / DT_S;
    s_b1 = (1.0 - s_a) * tau_s / DT_S - s_a;
    // 5. band: the near pole p, its residue r_n, the far pole's term kf at the carrier, all over |H(j wc)|
    w0    = 2.0 * PI * f0_hz;
    wc    = 2.0 * PI * fc_hz;
    alpha = w0 / (2.0 * q);
    beta  = w0 * $sqrt(1.0 - 1.0 / (4.0 * q * q));
    p     = cx(-alpha, beta);
    r_n   = cdiv(cscale(w0 / q, p), cx(0.0, 2.0 * beta));                       // (w0/Q) p / (p - p*)
    kf    = cdiv(cx(r_n.re, -r_n.im), cx(alpha, wc + beta));                    // r* / (j wc - p*)
    h     = cadd(cdiv(r_n, cx(alpha, wc - beta)), kf);                           // H(j wc)
    r_n   = cscale(1.0 / $sqrt(h.re * h.re + h.im * h.im), r_n);
    kf    = cscale(1.0 / $sqrt(h.re * h.re + h.im * h.im), kf);
    lam   = cx(-alpha, beta - wc);
    al    = cexp(cscale(DT_S, lam));
    e1    = cadd(cdiv(al, lam), cscale(-1.0 / DT_S, cdiv(cx(al.re - 1.0, al.im), cmul(lam, lam))));
    e0    = cadd(cdiv(cx(al.re - 1.0, al.im), lam), cscale(-1.0, e1));
    // 6. delay: carrier rotation, then nd whole samples and fd over
    rot = cx($cos(wc * delay_s), -$sin(wc * delay_s));
    nd  = $rtoi(delay_s / DT_S);
    fd  = delay_s / DT_S - nd;
    // warm-up in samples: the first valid sample k has k DT_S >= WARMUP_S
    n_warm = $rtoi($ceil(warmup_s / DT_S - 1e-6));
    ready = 1'b1;
  end

  // ---- one sample a rising edge
  cplx_t line [0:N_LINE-1];                      // band output, written at ptr
  int    ptr;
  real   s, p_prev;                              // slow state and the last P_av
  cplx_t v, w_prev;                              // band state and the last w
  int    k_on;                                   // samples since reset release with en high (held at n_warm)
  bit    running;                                // the last edge ran the model (for the period check)
  real   t_last;                                 // its time, ps
  bit    warned_a, warned_s;
  cplx_t x, w, yb, o;
  real   a, p, gm, gp, sm, mm, mp;
  int    k;

  task automatic clear();
    for (int n = 0; n < N_LINE; n++) line[n] = cx(0.0, 0.0);
    ptr = 0;
    s = 0.0;
    p_prev = 0.0;
    v = cx(0.0, 0.0);
    w_prev = cx(0.0, 0.0);
    k_on = 0;
    running = 1'b0;
  endtask

  always @(posedge clk or negedge rst_n) begin : step
    if (!rst_n || !en) begin
      if (running || k_on != 0 || s != 0.0) clear();
      i_out <= 0.0;
      q_out <= 0.0;
      valid <= 1'b0;
    end else begin
      if (running && absr(($realtime - t_last) * 1.0e-12 - DT_S) > 0.01 * DT_S)
        $fatal(1, "rebanto_env %s: clock period %g s, DT_S = %g s: the period must be DT_S within 1 %%", inst,
               ($realtime - t_last) * 1.0e-12, DT_S);
      running = 1'b1;
      t_last = $realtime;
      // 1. envelope
      x = cx(i_in, q_in);
      a = $sqrt(x.re * x.re + x.im * x.im);
      // 2. fast gain
      if (a > a_max_v) begin
        if (!warned_a) begin
          $warning("rebanto_env %s: envelope amplitude %g V past the valid range 0 to %g V (A_MAX_V); %s",
                   inst, a, a_max_v, "output held at the amplitude and phase of A_MAX_V");
          warned_a = 1'b1;
        end
        gm = G_GAIN_VV[G_N - 1] * a_max_v / a;
        gp = G_PHASE_RAD[G_N - 1];
      end else begin
        k = $rtoi(a / da);
        if (k > G_N - 2) k = G_N - 2;
        gm = G_GAIN_VV[k] * (1.0 - (a / da - k)) + G_GAIN_VV[k + 1] * (a / da - k);
        gp = G_PHASE_RAD[k] * (1.0 - (a / da - k)) + G_PHASE_RAD[k + 1] * (a / da - k);
      end
      // 3. slow factor
      p = a * a / 800.0;
      s = s_a * s + s_b0 * p + s_b1 * p_prev;
      p_prev = p;
      sm = s;
      if (s > s_max_w) begin
        if (!warned_s) begin
          $warning("rebanto_env %s: slow state s = %g W past the valid range 0 to %g W (S_MAX_W); M held at M(S_MAX_W)",
                   inst, s, s_max_w);
          warned_s = 1'b1;
        end
        sm = s_max_w;
      end
      mm = 10.0 ** ((m_db_per_w * sm + m_db_per_w2 * sm * sm) / 20.0);
      mp = m_rad_per_w * sm + m_rad_per_w2 * sm * sm;
      // 4. w = M G x
      w = cmul(cx(gm * mm * $cos(gp + mp), gm * mm * $sin(gp + mp)), x);
      // 5. band
      v = cadd(cmul(al, v), cadd(cmul(e0, w), cmul(e1, w_prev)));
      w_prev = w;
      yb = cadd(cmul(r_n, v), cmul(kf, w));
      // 6. delay
      line[ptr] = yb;
      o = cmul(rot, cadd(cscale(1.0 - fd, line[(ptr - nd + N_LINE) % N_LINE]),
                         cscale(fd, line[(ptr - nd - 1 + N_LINE) % N_LINE])));
      ptr = (ptr + 1) % N_LINE;
      // warm-up, then the outputs
      i_out <= (k_on >= n_warm) ? o.re : 0.0;
      q_out <= (k_on >= n_warm) ? o.im : 0.0;
      valid <= (k_on >= n_warm);
      if (k_on < n_warm) k_on = k_on + 1;
    end
  end
endmodule
