# Test cases

Inputs that the project makes for its own tests. Most tests generate their data in the test itself (numpy,
written in the `wrdata` layout by `tests/conftest.py`); the files here are real ngspice 45 output, so that the
reader is also tried on what the simulator writes:

- `wrdata_tran.txt`, `wrdata_tran_names.txt`: two real vectors of a transient, without and with the header line
  of names (`set wr_vecnames`); `wrdata_sched.txt`: a 5-long vector written from a plot of its own (`setplot new`);
  `wrdata_sched_padded.txt`: the same vector written from the transient plot, which ngspice pads to the length of
  that plot's scale with rows of unset memory (the reader must refuse it). Deck: `wrdata_tran.cir`.
- `wrdata_sp.txt`: four complex S-parameter vectors of a 2-port (20 ohm series, 1 pF shunt). Deck: `wrdata_sp.cir`.
- `oip3report/`: two run folders laid out as signoff keeps a bench's run at a corner, for the OIP3 comparison
  (rebanto.oip3report): `twotone/` with the first line of its deck (`run.sp`), an excerpt of ngspice's `run.log`
  and a `post.log` of round figures in the twotone post step's names; `model/` with a `run.log` whose deck printed
  `oip3_dbm` and `gain_db`. Written by hand; they are not simulator output.

Remake the ngspice files with `ngspice -b wrdata_tran.cir` and `ngspice -b wrdata_sp.cir` in this folder (the
padded rows differ from run to run).
