// Harness of the passband model (rebanto_model): drives up to two tones of source EMF and writes "t vs vo" for a
// window of steps.
//
// The law comes from the parameter file included below, rebanto_params.svh, found on the include path (rebanto.model
// builds the harness with a copy of the chosen corner's file under that name). Plusargs under the model's prefix
// (+rebanto_TAU_S=...) pass through to it.
// Plusargs (all required): +amp1= +f1= +amp2= +f2= (peak EMF in volts and frequency in hertz of each tone; amp2
// may be 0), +tstart= +tstop= (seconds), +out= (file).
// At every grid time t_n = n DT_S the source is set to vs = amp1 cos(2 pi f1 t_n) + amp2 cos(2 pi f2 t_n); three
// quarters of a step later, after the model has taken the sample, the line "t_n vs vo[n]" is written for every
// n with tstart <= t_n < tstop (times within a millionth of a step of the grid are taken as on it). At the end it
// prints "simulated_s = T", T the simulated time in seconds.

module rebanto_tb;
  timeunit 1ps;
  timeprecision 1fs;

  parameter real DT_S = 1e-12;            // the model's step
  localparam real PI = 3.14159265358979323846;
  localparam real STEP = DT_S / 1.0e-12;  // a step in time units (ps)

  real amp1, f1, amp2, f2, tstart, tstop;
  string out;
  real vs = 0.0, vo, t;
  int fd;
  longint n, n_start, n_stop;

  rebanto_model #(
`include "rebanto_params.svh"
    , .DT_S(DT_S)
  ) dut (.vs(vs), .vo(vo));

  initial begin
    if (!$value$plusargs("amp1=%f", amp1))     $fatal(1, "rebanto_tb: missing plusarg +amp1=");
    if (!$value$plusargs("f1=%f", f1))         $fatal(1, "rebanto_tb: missing plusarg +f1=");
    if (!$value$plusargs("amp2=%f", amp2))     $fatal(1, "rebanto_tb: missing plusarg +amp2=");
    if (!$value$plusargs("f2=%f", f2))         $fatal(1, "rebanto_tb: missing plusarg +f2=");
    if (!$value$plusargs("tstart=%f", tstart)) $fatal(1, "rebanto_tb: missing plusarg +tstart=");
    if (!$value$plusargs("tstop=%f", tstop))   $fatal(1, "rebanto_tb: missing plusarg +tstop=");
    if (!$value$plusargs("out=%s", out))       $fatal(1, "rebanto_tb: missing plusarg +out=");
    if (!(tstart >= 0.0 && tstop > tstart))
      $fatal(1, "rebanto_tb: need 0 <= tstart < tstop (got %g, %g)", tstart, tstop);
    n_start = longint'($ceil(tstart / DT_S - 1e-6));
    n_stop  = longint'($ceil(tstop / DT_S - 1e-6));
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "rebanto_tb: cannot write %s", out);
    for (n = 0; n < n_stop; n++) begin
      t  = n * DT_S;
      vs = amp1 * $cos(2.0 * PI * f1 * t) + amp2 * $cos(2.0 * PI * f2 * t);
      #(0.75 * STEP);
      if (n >= n_start) $fwrite(fd, "%.15e %.15e %.15e\n", t, vs, vo);
      #(0.25 * STEP);
    end
    $fclose(fd);
    $display("simulated_s = %.9e", $realtime * 1.0e-12);
    $finish;
  end
endmodule
