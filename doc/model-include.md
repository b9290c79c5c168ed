## Including the behavioural model

The driver has a behavioural model in two variants of one law, for Verilator (`verilator --binary --timing`) or any
simulator with real-valued ports and `timeunit`:

| variant | file | signals | step | for |
|---|---|---|---|---|
| passband | `model/rebanto_model.sv`, module `rebanto_model` | real `vs` in, real `vo` out | 1 ps, internal | carrier-level checks: harmonics of the source, spectra, a PA model that needs the RF waveform |
| complex envelope | `model/rebanto_env.sv`, module `rebanto_env` | real `i_in`, `q_in` in, real `i_out`, `q_out` out; `clk`, `rst_n`, `en` in; `valid` out | one sample a `clk` period, 1 ns | transmitter simulations: modulated envelopes over milliseconds |

Both refer every voltage to the 100 ohm differential fixture of the datasheet's conditions: the input is the
open-circuit EMF of the 100 ohm differential source (twice the voltage at a matched input), the output the
differential voltage across the 100 ohm load, in volts, so GT = 20 log10(2 |out / in|) and a tone of peak EMF A is
available as A^2 / 800 W. Scale at the interface when the neighbouring models use other conventions.

### The law

y = M(s) G(|u|) u, then a band-pass and a delay. G is the fast complex gain, the describing function (AM-AM and
AM-PM), a table on a uniform grid of the envelope amplitude |u| (V peak EMF) from 0 to A_MAX_V, linear between grid
points. M is a slow gain factor of s, the available power |u|^2 / 800 through a first-order low-pass of time
constant TAU_S (s = 0 at time zero and after reset: a driver long idle), in dB and radians quadratic in s. The band
is a second-order band-pass of centre F0_HZ and quality Q, normalised to unit magnitude at FC_HZ (2.45 GHz, the
carrier at which the law was measured), and DELAY_S a pure delay: at FC_HZ the fundamental of the output is
G M times that of the input, turned by the band's phase and the delay. The model files state every equation and
its discretisation.

Each variant is only as good as its law: it has no input match, no supply or temperature input, no harmonics of
the real output network, and it stands for the driver at the corner whose file it was built with.

### Valid range and past it

The law is valid for envelope amplitudes up to A_MAX_V and slow states up to S_MAX_W, the ranges it was measured
over. Past A_MAX_V each instance prints one `$warning` naming itself, the amplitude and the range, and holds the
output amplitude and phase of A_MAX_V (|G| A = G_GAIN_VV[last] A_MAX_V: it saturates, it does not fold back); past
S_MAX_W it warns once likewise and holds M(S_MAX_W). The envelope variant's band differs from the passband's by
nothing at FC_HZ, by at most 0.016 dB within +-10 MHz and 0.19 dB within +-50 MHz (its near pole only, a
first-order hold and a linearly interpolated fractional delay at 1 ns; rebanto_env.sv, items 5 and 6), and it
needs Q of at least 1.

### The envelope variant's ports and timing

| port | dir | type | unit | meaning |
|---|---|---|---|---|
| `clk` | in | logic | | one sample a rising edge; the period must be DT_S (1 ns) within 1 %, checked at every edge while the model runs; a wrong period stops the simulation |
| `rst_n` | in | logic | | active low; asserted asynchronously, released at the next rising edge; every state to zero (s = 0) |
| `en` | in | logic | | sampled at each rising edge; low is the driver off: outputs 0, every state to zero |
| `i_in`, `q_in` | in | real | V | source EMF envelope about FC_HZ: u(t) = Re{(i_in + j q_in) exp(j 2 pi FC_HZ t)} |
| `i_out`, `q_out` | out | real | V | envelope across the 100 ohm load, registered at the rising edge from that edge's input |
| `valid` | out | logic | | high from the first edge at which WARMUP_S has passed since reset release with en high; the outputs are 0 while it is low |

WARMUP_S (default 500 ns) stands for the driver's power-up after its supply and iref arrive (the tran bench's
t_powerup_ns among this datasheet's tran figures); the model's states follow the input during the warm-up, and the outputs appear with valid.
The passband variant has no clock, reset or enable: it samples `vs` every 1 ps from time 0, half a step after each
picosecond, and is live from time 0.

### Parameters: one file per corner, and overrides

Every parameter is a module parameter with its unit in its name: FC_HZ, F0_HZ, Q, DELAY_S, A_MAX_V, G_N,
G_GAIN_VV, G_PHASE_RAD (the table, G_N points), TAU_S, M_DB_PER_W, M_DB_PER_W2, M_RAD_PER_W, M_RAD_PER_W2,
S_MAX_W; besides these, DT_S (each variant's step) and, for the envelope variant, WARMUP_S. Each corner's law is one
generated file that both variants take, a parameter override list written by the model bench
(rebanto.modelparams), to be committed as `model/corners/rebanto_CORNER.svh`:

```systemverilog
rebanto_model #(`include "rebanto_tt.svh") u_driver_pb (.vs(emf), .vo(v_load));
rebanto_env   #(`include "rebanto_tt.svh") u_driver (.clk(clk), .rst_n(rst_n), .en(en),
                .i_in(i_emf), .q_in(q_emf), .i_out(i_load), .q_out(q_load), .valid(valid));
```

with `-Imodel/corners` on the command line. Until the corners' files are committed, `tests/cases/model/synthetic.svh`
(a synthetic law of the tests, not the driver) shows the form. Every parameter is checked at elaboration: a
parameter left unset stops the build with its name; a value outside its physical range stops it with a message
that says the unit (F0_HZ = 2.4571, a value in GHz, is refused: "give frequencies in hertz"); the table must be a
monotone describing function (A_k G_GAIN_VV[k] rising with k, G_PHASE_RAD[0] = 0). The tables are arrays of 64
entries written `'{0: g0, 1: g1, ..., default: -1.0e300}` (Verilator 5.046 cannot override an array parameter
sized by another overridden parameter), the unused entries left unset.

A plusarg overrides one scalar of the law, only under the instance's prefix PLUSARG_PREFIX (default `rebanto_`):
`+rebanto_TAU_S=2.1e-8`. The override is checked like the parameter at time 0; a plusarg without the prefix is
ignored, so instances with different prefixes (`.PLUSARG_PREFIX("tx1_")`) hold two corners in one simulation. The
tables and G_N are not overridden.

### Example

`model/examples/rebanto_example.sv` instantiates both variants with one file; `make model-example` builds and runs
it:

    verilator --binary --timing -Itests/cases/model --top-module rebanto_example \
      model/rebanto_model.sv model/rebanto_env.sv model/examples/rebanto_example.sv
    obj_dir/Vrebanto_example

It prints the passband output's peak and the envelope output's magnitude for the same 0.1 V tone at FC_HZ after
700 ns; both equal |G(0.1 V) M(12.5 uW)| 0.1 V of the file (a test checks them). `make model-speed` runs both
variants on the same envelope with the same file and prints each one's simulated time per wall second and their
ratio.
