// A transmitter-side top that includes the Rebanto driver's two models, each with one corner's parameter file:
// the passband model fed a 0.1 V tone at 2.45 GHz on a 1 ps grid, the envelope model fed the same tone as its
// envelope (0.1 + j0 V) on a 1 ns clock. After 700 ns each prints its output amplitude across the 100 ohm load.
//
// Build and run (make model-example does this):
//   $ verilator --binary --timing -Imodel/corners --top-module rebanto_example \
//     model/rebanto_model.sv model/rebanto_env.sv model/examples/rebanto_example.sv && obj_dir/Vrebanto_example
// The parameter file is the typical corner's, model/corners/rebanto_tt.svh; another corner's file is included the
// same way, e.g. `include "rebanto_ss_hot.svh".

module rebanto_example;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real FC_HZ = 2.45e9;

  // ---- passband: source EMF in, voltage across the load out, volts
  real vs = 0.0, vo;
  rebanto_model #(
`include "rebanto_tt.svh"
  ) u_driver_pb (.vs(vs), .vo(vo));

  always #1 vs = 0.1 * $cos(2.0 * PI * FC_HZ * $realtime * 1.0e-12);    // a new sample every 1 ps

  // ---- complex envelope about FC_HZ: clock 1 ns, reset, enable, valid after the warm-up
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, valid;
  real  i_in = 0.0, q_in = 0.0, i_out, q_out;
  rebanto_env #(
`include "rebanto_tt.svh"
    , .PLUSARG_PREFIX("env_")              // its own overrides: +env_TAU_S=... leaves u_driver_pb alone
  ) u_driver_env (.clk(clk), .rst_n(rst_n), .en(en), .i_in(i_in), .q_in(q_in), .i_out(i_out), .q_out(q_out),
                  .valid(valid));

  always #500 clk = ~clk;                  // 1 ns period, rising edges at 0.5, 1.5, ... ns

  real peak = 0.0;
  initial begin
    #2000 rst_n = 1'b1;                    // release the reset, then enable: the bias powers up
    en = 1'b1;
    i_in = 0.1;
    #688000;
    forever begin                          // the passband output's peak over the last 10 ns
      #1 if (vo > peak) peak = vo;
      if ($realtime >= 700000.0) break;
    end
    $display("rebanto_model: peak vo = %.6f V", peak);
    $display("rebanto_env: |i_out + j q_out| = %.6f V, valid = %0d", $sqrt(i_out * i_out + q_out * q_out), valid);
    $finish;
  end
endmodule
