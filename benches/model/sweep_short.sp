model_sweep_short: transient power sweep of the whole driver at 2.45 GHz, sixteen short steps, for the model's law
* Run by the model bench (python3 -m rebanto.modelbench), which writes the corner's header and netlist includes
* above this text, beside benches/model/sweep_long.sp (the long steps, its own run so that the two go side by
* side). Sixteen short steps of available power, -25 to -2.5 dBm in 1.5 dB steps, each held 30 cycles
* (12.2449 ns), give the fast gain G (rebanto.law), each window divided by the slow factor at its time. The bench
* fits the fundamental over windows of five whole cycles from 4 ns into each step. The EMF amplitude of a step is
* sqrt(8 * 100 ohm * Pav) (V peak, differential); each change takes 5 ps. Winding inductor form, as in every
* large-signal bench. Keep f0, the steps' counts and lengths equal to the schedule written at the end (no long
* steps here: their count and length are 0).
.include ../../cells/rebanto.spice
.include ../fixture.sp
.param f0=2.45g
Vsup vsup 0 {vdd}
Bep ep 0 V = 0.5*pwl(time,
+ 0.0000n, 0.05030, 12.2449n, 0.05030,
+ 12.2499n, 0.05978, 24.4898n, 0.05978,
+ 24.4948n, 0.07105, 36.7347n, 0.07105,
+ 36.7397n, 0.08444, 48.9796n, 0.08444,
+ 48.9846n, 0.10036, 61.2245n, 0.10036,
+ 61.2295n, 0.11927, 73.4694n, 0.11927,
+ 73.4744n, 0.14176, 85.7143n, 0.14176,
+ 85.7193n, 0.16848, 97.9592n, 0.16848,
+ 97.9642n, 0.20024, 110.2041n, 0.20024,
+ 110.2091n, 0.23798, 122.4490n, 0.23798,
+ 122.4540n, 0.28284, 134.6939n, 0.28284,
+ 134.6989n, 0.33616, 146.9388n, 0.33616,
+ 146.9438n, 0.39953, 159.1837n, 0.39953,
+ 159.1887n, 0.47484, 171.4286n, 0.47484,
+ 171.4336n, 0.56435, 183.6735n, 0.56435,
+ 183.6785n, 0.67073, 195.9184n, 0.67073) * sin(2*3.141592653589793*f0*time)
Ben en 0 V = -v(ep)
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp ep inp 50
Rsn en inn 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref rebanto
.save v(ep) v(en) v(outp) v(outn)
.control
set num_threads=1
alterparam lform=2
reset
tran 2p 195.9184n 0 4p
let vs = v(ep) - v(en)
let vo = v(outp) - v(outn)
wrdata sweep_short.txt vs vo
* schedule: f0 (Hz), short steps (count, length in s), long steps (count, length in s)
setplot new
let sched = vector(5)
let sched[0] = 2.45e9
let sched[1] = 16
let sched[2] = 12.2449e-9
let sched[3] = 0
let sched[4] = 0
wrdata sweep_short_sched.txt sched
.endc
.end
