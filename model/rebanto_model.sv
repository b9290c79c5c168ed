// Timed real-number behavioural model of the Rebanto driver, passband: the source EMF in, the voltage across the
// 100 ohm load out, one step every DT_S (1 ps). model/rebanto_env.sv holds the same law on the complex envelope.
//
// Law, on the 100 ohm differential fixture (u = vs the source EMF, y the voltage across the load, volts):
//
//     y = M(s) G(|u|) u,   then a band-pass H and a delay DELAY_S
//
//   1. Envelope. An analytic pair by a quarter period of the carrier FC_HZ, T = 1 / FC_HZ:
//        z(t) = u(t) + j u(t - T/4),   A = |z|   (V peak)
//      For a tone at FC_HZ, u(t - T/4) is its Hilbert transform, so z = A exp(j 2 pi FC_HZ t). u(t - T/4) is read
//      from the input history by linear interpolation between the two nearest steps.
//   2. Fast complex gain G(A), the describing function (fundamental of y over fundamental of u), a table on the
//      grid A_k = k A_MAX_V / (G_N - 1), k = 0 .. G_N - 1, linear between grid points:
//        |G(A)| = G_GAIN_VV[k] (1 - x) + G_GAIN_VV[k+1] x,  arg G(A) = G_PHASE_RAD[k] (1 - x) + G_PHASE_RAD[k+1] x,
//        k = floor(A / dA), x = A / dA - k, dA = A_MAX_V / (G_N - 1)
//      Past A_MAX_V (the valid range) the model warns once and holds the output amplitude and phase of A_MAX_V:
//        |G(A)| A = G_GAIN_VV[G_N-1] A_MAX_V,  arg G(A) = G_PHASE_RAD[G_N-1]   (saturation)
//   3. Slow gain factor M(s). s is the available power of the source, P_av = A^2 / 800 W (EMF peak behind
//      100 ohm), through a first-order low-pass, s = 0 at time zero (a driver long idle):
//        ds/dt = (P_av - s) / TAU_S
//      discretised exactly for P_av linear between steps (first-order hold), a = exp(-DT_S / TAU_S):
//        s[n] = a s[n-1] + b0 P_av[n] + b1 P_av[n-1],  b0 = 1 - (1 - a) TAU_S / DT_S,  b1 = (1 - a) TAU_S / DT_S - a
//        M(s) = 10^((M_DB_PER_W s + M_DB_PER_W2 s^2) / 20) exp(j (M_RAD_PER_W s + M_RAD_PER_W2 s^2))
//      Past S_MAX_W the model warns once and holds M(S_MAX_W).
//   4. With C = M(s) G(A):  y = Re(C z) = Re(C) u(t) - Im(C) u(t - T/4);  for a tone at FC_HZ, y's fundamental is
//      C times u's.
//   5. Band-pass of centre F0_HZ and quality Q, normalised to unity magnitude at the carrier:
//        H(f) = 1 / (1 + j Q (f/F0_HZ - F0_HZ/f))   (analog:  H(s) = (w0/Q) s / (s^2 + (w0/Q) s + w0^2))
//      discretised by the bilinear transform prewarped at F0_HZ, s = K (z - 1)/(z + 1), K = w0 / tan(w0 DT_S / 2);
//      with t = tan(w0 DT_S / 2) and D = 1 + t/Q + t^2:
//        b[n] = g (y[n] - y[n-2]) - c1 b[n-1] - c2 b[n-2],  c1 = 2 (t^2 - 1) / D,  c2 = (1 - t/Q + t^2) / D,
//        g = (t/Q) / D / |Hd(FC_HZ)|
//      where Hd(FC_HZ) is this discrete filter's own response at the carrier (so its magnitude there is exactly 1).
//   6. Delay: vo(t) = b(t - DELAY_S), linear interpolation between the two nearest steps.
//   At FC_HZ, then, the fundamental of vo is G(A) M(s) exp(j arg H(FC_HZ)) exp(-j 2 pi FC_HZ DELAY_S) times that of
//   vs: the band and the delay follow the law.
//
// Sampling: the model takes sample n of vs at (n + 1/2) DT_S, half a step after the grid time n DT_S, so that a
// source that changes on the grid is read without a race; vo[n] is ready from (n + 1/2) DT_S until (n + 3/2) DT_S.
//
// Parameters are module parameters with their units in their names. A corner's law comes in one generated file,
// the override list: rebanto_model #(`include "rebanto_tt.svh") u_driver (.vs(vs), .vo(vo)); (rebanto.modelparams
// writes it.) Each is checked at elaboration: set, finite, within its physical range (the message says the unit),
// and the table a monotone describing function (A_k G_GAIN_VV[k] rising with k, G_PHASE_RAD[0] = 0). A plusarg
// overrides a scalar of the law, only under the prefix: +rebanto_TAU_S=2.1e-8 (PLUSARG_PREFIX, so that two
// instances with different prefixes hold two corners); an override is checked like the parameter, at time 0.
// The tables are fixed arrays of G_N_MAX = 64 entries, written '{0: g0, 1: g1, ..., default: -1.0e300}: Verilator
// 5.046 sizes an array parameter by the default of the parameter that sizes it, so G_GAIN_VV [G_N] cannot be
// overridden; -1.0e300 marks an entry or a parameter as unset.

module rebanto_model #(
    parameter real   DT_S          = 1e-12,      // the step, s (1 ps: 408 steps a cycle at 2.45 GHz)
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
    input  real vs,                              // differential source EMF, V
    output real vo                               // differential voltage across the 100 ohm load, V
);
  timeunit 1ps;
  timeprecision 1fs;                             // 1 ps steps and their halves are exact

  localparam real PI = 3.14159265358979323846;
  localparam real UNSET = -1.0e300;
  localparam int  G_N_MAX = 64;
  localparam int  N_HIST = $rtoi(0.25e-9 / DT_S) + 4;    // input history: T/4 at FC_HZ >= 1 GHz
  localparam int  N_LINE = $rtoi(20e-9 / DT_S) + 4;      // delay line: DELAY_S up to 20 ns
  localparam real HALF = DT_S / 2.0e-12;                 // half a step in time units (ps)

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

  function automatic string step_error(input real dt);
    return out_of_range("DT_S", dt, 1e-13, 2e-12, 0, "s", "the passband model steps at most 2 ps (204 steps a cycle)");
  endfunction

  // ---- elaboration: the parameters as given
  localparam string LAW_ERROR = law_error(FC_HZ, F0_HZ, Q, DELAY_S, A_MAX_V, TAU_S, M_DB_PER_W, M_DB_PER_W2,
                                          M_RAD_PER_W, M_RAD_PER_W2, S_MAX_W);
  localparam string TABLE_ERROR = table_error();
  localparam string STEP_ERROR = step_error(DT_S);
  if (STEP_ERROR != "") begin : bad_step
    $fatal(1, "rebanto_model: %s", STEP_ERROR);
  end
  if (TABLE_ERROR != "") begin : bad_table
    $fatal(1, "rebanto_model: %s", TABLE_ERROR);
  end
  if (LAW_ERROR != "") begin : bad_law
    $fatal(1, "rebanto_model: %s", LAW_ERROR);
  end

  // ---- time 0: the law's scalars (parameters, then any plusarg under the prefix), checked again
  real   fc_hz, f0_hz, q, delay_s, a_max_v, tau_s, m_db_per_w, m_db_per_w2, m_rad_per_w, m_rad_per_w2, s_max_w;
  string inst;                                   // this instance's name, for its messages
  string overrides;                              // the plusargs taken, for the messages

  function automatic bit plusarg(input string name, inout real value, inout string taken);
    // +<PLUSARG_PREFIX><name>=<number> overrides value; a value that is no number is fatal
    string text;
    real v;
    if (!$value$plusargs({PLUSARG_PREFIX, name, "=%s"}, text)) return 0;
    if ($sscanf(text, "%f", v) != 1)
      $fatal(1, "rebanto_model %s: plusarg +%s%s=%s is not a number", inst, PLUSARG_PREFIX, name, text);
    value = v;
    taken = {taken, " +", PLUSARG_PREFIX, name, "=", text};
    return 1;
  endfunction

  real dq, fq, da, s_a, s_b0, s_b1, g, c1, c2, fd;
  int  kq, nd;

  initial begin : setup
    string e;
    real   t, d, th, nr, ni, dr, di, hd;
    inst = $sformatf("%m");                      // this block's name, instance.setup: the instance's
    inst = inst.substr(0, inst.len() - 7);
    fc_hz = FC_HZ; f0_hz = F0_HZ; q = Q; delay_s = DELAY_S; a_max_v = A_MAX_V; tau_s = TAU_S;
    m_db_per_w = M_DB_PER_W; m_db_per_w2 = M_DB_PER_W2; m_rad_per_w = M_RAD_PER_W; m_rad_per_w2 = M_RAD_PER_W2;
    s_max_w = S_MAX_W;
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
    e = law_error(fc_hz, f0_hz, q, delay_s, a_max_v, tau_s, m_db_per_w, m_db_per_w2, m_rad_per_w, m_rad_per_w2,
                  s_max_w);
    if (e != "") $fatal(1, "rebanto_model %s: %s (plusargs:%s)", inst, e, overrides);
    // 1. quarter period in steps, kq whole and fq over
    dq = 1.0 / (4.0 * fc_hz * DT_S);
    kq = $rtoi(dq);
    fq = dq - kq;
    // 2. the table's grid step
    da = a_max_v / (G_N - 1);
    // 3. the slow low-pass, first-order hold
    s_a  = $exp(-DT_S / tau_s);
    s_b0 = 1.0 - (1.0 - s_a) * tau_s / DT_S;
    s_b1 = (1.0 - s_a) * tau_s / DT_S - s_a;
    // 5. band-pass, prewarped at F0_HZ, then scaled by its own response at FC_HZ: with w = exp(-j th),
    //    Hd = g (1 - w^2) / (1 + c1 w + c2 w^2)
    t  = $tan(PI * f0_hz * DT_S);
    d  = 1.0 + t / q + t * t;
    g  = (t / q) / d;
    c1 = 2.0 * (t * t - 1.0) / d;
    c2 = (1.0 - t / q + t * t) / d;
    th = 2.0 * PI * fc_hz * DT_S;
    nr = 1.0 - $cos(2.0 * th);
    ni = $sin(2.0 * th);
    dr = 1.0 + c1 * $cos(th) + c2 * $cos(2.0 * th);
    di = -(c1 * $sin(th) + c2 * $sin(2.0 * th));
    hd = g * $sqrt((nr * nr + ni * ni) / (dr * dr + di * di));
    g  = g / hd;
    // 6. the delay in steps, nd whole and fd over
    nd = $rtoi(delay_s / DT_S);
    fd = delay_s / DT_S - nd;
  end

  // ---- the sampling clock: rising edges at (n + 1/2) DT_S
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

  // ---- one step (every state starts at 0: s = 0, the histories empty)
  real u_hist [0:N_HIST-1];                      // vs, written at ptr_h
  real line   [0:N_LINE-1];                      // band-pass output, written at ptr_l
  int  ptr_h, ptr_l;
  real s, p_prev;                                // slow state and the last P_av
  real y1, y2, b1, b2;                           // band-pass: input and output one and two steps back
  bit  warned_a, warned_s;
  real u, uq, a, p, gm, gp, sm, mm, mp, cm, cp, y, b;
  int  k;

  always @(posedge clk) begin : step
    // 1. envelope
    u = vs;
    u_hist[ptr_h] = u;
    uq = (1.0 - fq) * u_hist[(ptr_h - kq + N_HIST) % N_HIST] + fq * u_hist[(ptr_h - kq - 1 + N_HIST) % N_HIST];
    a = $sqrt(u * u + uq * uq);
    // 2. fast gain
    if (a > a_max_v) begin
      if (!warned_a) begin
        $warning("rebanto_model %s: envelope amplitude %g V past the valid range 0 to %g V (A_MAX_V); %s",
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
        $warning("rebanto_model %s: slow state s = %g W past the valid range 0 to %g W (S_MAX_W); M held at M(S_MAX_W)",
                 inst, s, s_max_w);
        warned_s = 1'b1;
      end
      sm = s_max_w;
    end
    mm = 10.0 ** ((m_db_per_w * sm + m_db_per_w2 * sm * sm) / 20.0);
    mp = m_rad_per_w * sm + m_rad_per_w2 * sm * sm;
    // 4. y = Re(C z)
    cm = gm * mm;
    cp = gp + mp;
    y = cm * ($cos(cp) * u - $sin(cp) * uq);
    // 5. band-pass
    b = g * (y - y2) - c1 * b1 - c2 * b2;
    y2 = y1;
    y1 = y;
    b2 = b1;
    b1 = b;
    // 6. delay line
    line[ptr_l] = b;
    vo <= (1.0 - fd) * line[(ptr_l - nd + N_LINE) % N_LINE] + fd * line[(ptr_l - nd - 1 + N_LINE) % N_LINE];
    ptr_h = (ptr_h + 1) % N_HIST;
    ptr_l = (ptr_l + 1) % N_LINE;
  end
endmodule
