# Test cases

Inputs that the project makes for its own tests. Most tests generate their data in the test itself (numpy,
written in the `wrdata` layout by `tests/conftest.py`); the files here are real ngspice 45 output, so that the
reader is also tried on what the simulator writes:

- `wrdata_tran.txt`, `wrdata_tran_names.txt`: two real vectors of a transient, without and with the header line
  of names (`set wr_vecnames`); `wrdata_sched.txt`: a 5-long vector written from a plot of its own (`setplot new`);
  `wrdata_sched_padded.txt`: the same vector written from the transient plot, which ngspice pads to the length of
  that plot's scale with rows of unset memory (the reader must refuse it). Deck: `wrdata_tran.cir`.
- `wrdata_sp.txt`: four complex S-parameter vectors of a 2-port (20 ohm series, 1 pF shunt). Deck: `wrdata_sp.cir`.

Remake them with `ngspice -b wrdata_tran.cir` and `ngspice -b wrdata_sp.cir` in this folder (the padded rows
differ from run to run).

Made by the model harness:

- `model_record.txt`: four lines of the model harness (model/rebanto_tb.sv, built by `rebanto.model.build`), run
  as `rebanto_tb +a1=3 +a3=-0.4 +a5=0 +umax=1e3 +f0=2.45e9 +q=5 +tau=37e-12 +amp1=0.3 +f1=2.45e9 +amp2=0 +f2=2.455e9
  +tstart=20e-9 +tstop=20.004e-9 +out=model_record.txt`. Garbled copies, each refused by `rebanto.model.read_record`:
  `model_record_columns.txt` (line 3 lost its vo), `model_record_token.txt` (a digit of line 2 made a `-`),
  `model_record_step.txt` (line 3 removed, so t skips a step).

Hand-written cases (typed here, not simulated):

- `datasheet/`: a configuration (`case.toml`, one cell drawn and one schematic) including its limits
  (`case.limits.toml`: min, max, one-corner, mismatch, stretch and model rows), a drawn block (`case_drawn.toml`),
  their `values.csv` in signoff's layout (`values_a.csv`; `values_b.csv` is the same lines in reverse order;
  `values_drawn.csv`) and a pending list (`pending`), for tests/test_datasheet.py; `datasheet/tran_tt/post.log`, a
  tran post step's figures at one corner in its names (round made-up values, with the power-up figure
  t_powerup_ns), which the tests copy into run folders and damage.
- `model/tt/`, `model/ss_hot/`: `model_sweep.txt` and `model_band.txt` in the form that the model bench writes in
  its run folder (a header line `# pav_dbm pout_transistors_dbm pout_model_dbm`, resp.
  `# f_hz gt_transistors_db gt_model_db`, then rows); plausible made-up values, for tests/test_plots.py.
- `oip3report/`: two run folders laid out as signoff keeps a bench's run at a corner, for the OIP3 comparison
  (rebanto.oip3report): `twotone/` with the first line of its deck (`run.sp`), an excerpt of ngspice's `run.log`
  and a `post.log` of round figures in the twotone post step's names; `model/` with a `run.log` whose deck printed
  `oip3_dbm` and `gain_db`. Written by hand; they are not simulator output.
- `touchstone/`: an excerpt of the deck that signoff writes for the sp bench (`run.sp`: its conditions line and the
  four RF ports), of the cells it simulated (`cells.spice`: the comment line heading each cell) and a `post.log` of
  round figures, which tests/test_touchstone.py copies into run folders beside sweeps that it writes, and damages.
