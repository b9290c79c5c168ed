// Harness of the complex-envelope model (rebanto_env): drives up to two tones of source EMF as their envelope about
// the model's carrier and writes "t i_in q_in i_out q_out valid" for a window of samples.
//
// The law comes from rebanto_params.svh on the include path, as for rebanto_tb; plusargs under the model's prefix
// pass through to it.
// Plusargs (required): +amp1= +f1= +amp2= +f2= (peak EMF in volts and frequency in hertz of each tone, as for the
// passband harness; amp2 may be 0), +tstart= +tstop= (seconds), +out= (file).
// Optional: +clk_period= (s, default DT_S), +src_on= (s: the tones are 0 before it, default 0), +en_low_from=
// +en_low_to= and +rst_low_from= +rst_low_to= (s: en, resp. rst_n, held low over that span of grid times).
// Sample n sits at the grid time t_n = n P (P the clock period): the inputs are set there to the envelope of the
// two tones about the model's FC_HZ (after its plusargs),
//     i_in + j q_in = amp1 exp(j 2 pi (f1 - FC_HZ) t_n) + amp2 exp(j 2 pi (f2 - FC_HZ) t_n),
// en and rst_n likewise; clk rises half a period later, and three quarters of a period after t_n the line
// "t_n i_in q_in i_out q_out valid" is written for every n with tstart <= t_n < tstop. rst_n is low from time 0
// and released a quarter period later, before the first edge. At the end it prints "simulated_s = T".

module rebanto_env_tb;
  timeunit 1ps;
  timeprecision 1fs;

  parameter real DT_S = 1e-9;             // the model's step
  localparam real PI = 3.14159265358979323846;

  real amp1, f1, amp2, f2, tstart, tstop, period, step;
  real en_from = -1.0, en_to = -1.0, rst_from = -1.0, rst_to = -1.0, src_on = 0.0;
  string out;
  real i_in = 0.0, q_in = 0.0, i_out, q_out, t, ph1, ph2;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1, valid;
  int fd;
  longint n, n_start, n_stop;

  rebanto_env #(
`include "rebanto_params.svh"
    , .DT_S(DT_S)
  ) dut (.clk(clk), .rst_n(rst_n), .en(en), .i_in(i_in), .q_in(q_in), .i_out(i_out), .q_out(q_out),
         .valid(valid));

  initial begin
    if (!$value$plusargs("amp1=%f", amp1))     $fatal(1, "rebanto_env_tb: missing plusarg +amp1=");
    if (!$value$plusargs("f1=%f", f1))         $fatal(1, "rebanto_env_tb: missing plusarg +f1=");
    if (!$value$plusargs("amp2=%f", amp2))     $fatal(1, "rebanto_env_tb: missing plusarg +amp2=");
    if (!$value$plusargs("f2=%f", f2))         $fatal(1, "rebanto_env_tb: missing plusarg +f2=");
    if (!$value$plusargs("tstart=%f", tstart)) $fatal(1, "rebanto_env_tb: missing plusarg +tstart=");
    if (!$value$plusargs("tstop=%f", tstop))   $fatal(1, "rebanto_env_tb: missing plusarg +tstop=");
    if (!$value$plusargs("out=%s", out))       $fatal(1, "rebanto_env_tb: missing plusarg +out=");
    if (!$value$plusargs("clk_period=%f", period)) period = DT_S;
    void'($value$plusargs("src_on=%f", src_on));
    void'($value$plusargs("en_low_from=%f", en_from));
    void'($value$plusargs("en_low_to=%f", en_to));
    void'($value$plusargs("rst_low_from=%f", rst_from));
    void'($value$plusargs("rst_low_to=%f", rst_to));
    if (!(tstart >= 0.0 && tstop > tstart))
      $fatal(1, "rebanto_env_tb: need 0 <= tstart < tstop (got %g, %g)", tstart, tstop);
    if (!(period > 0.0)) $fatal(1, "rebanto_env_tb: clk_period = %g, must be positive", period);
    step = period / 1.0e-12;              // a period in time units (ps)
    n_start = longint'($ceil(tstart / period - 1e-6));
    n_stop  = longint'($ceil(tstop / period - 1e-6));
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "rebanto_env_tb: cannot write %s", out);
    wait (dut.ready);                     // the model's FC_HZ, after its plusargs
    for (n = 0; n < n_stop; n++) begin
      t = n * period;
      ph1 = 2.0 * PI * (f1 - dut.fc_hz) * t;
      ph2 = 2.0 * PI * (f2 - dut.fc_hz) * t;
      i_in = (t >= src_on) ? amp1 * $cos(ph1) + amp2 * $cos(ph2) : 0.0;
      q_in = (t >= src_on) ? amp1 * $sin(ph1) + amp2 * $sin(ph2) : 0.0;
      en = !(t >= en_from && t < en_to);
      if (n > 0) rst_n = !(t >= rst_from && t < rst_to);
      #(0.25 * step);
      if (n == 0) rst_n = !(t >= rst_from && t < rst_to);
      #(0.25 * step);
      clk = 1'b1;
      #(0.25 * step);
      if (n >= n_start) $fwrite(fd, "%.15e %.15e %.15e %.15e %.15e %0d\n", t, i_in, q_in, i_out, q_out, valid);
      #(0.25 * step);
      clk = 1'b0;
    end
    $fclose(fd);
    $display("simulated_s = %.9e", $realtime * 1.0e-12);
    $finish;
  end
endmodule
