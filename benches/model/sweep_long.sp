model_sweep_long: transient of the whole driver at 2.45 GHz, three long drive steps, for the model's law
* Run by the model bench (python3 -m rebanto.modelbench), which writes the corner's header and netlist includes
* above this text, beside benches/model/sweep_short.sp. From the driver idle, three long steps of available power,
* -12, -4 and -30 dBm, each held 180 cycles (73.4694 ns, three or more of the slow gain term's time constant,
* about 17 ns at tt), give the slow factor M and its time constant (rebanto.law): within a step the drive is
* fixed, so the gain's drift is M's alone, and the last step's recovery shows its decay. The bench fits the
* fundamental over windows of five whole cycles from 4 ns into each step. The EMF amplitude of a step is
* sqrt(8 * 100 ohm * Pav) (V peak, differential); each change takes 5 ps. Winding inductor form, as in every
* large-signal bench. Keep f0, the steps' counts and lengths equal to the schedule written at the end (no short
* steps here: their count and length are 0).
.include ../../cells/rebanto.spice
.include ../fixture.sp
.param f0=2.45g
Vsup vsup 0 {vdd}
Bep ep 0 V = 0.5*pwl(time,
+ 0.0000n, 0.22467, 73.4694n, 0.22467,
+ 73.4744n, 0.56435, 146.9388n, 0.56435,
+ 146.9438n, 0.02828, 220.4082n, 0.02828) * sin(2*3.141592653589793*f0*time)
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
tran 2p 220.4082n 0 4p
let vs = v(ep) - v(en)
let vo = v(outp) - v(outn)
wrdata sweep_long.txt vs vo
* schedule: f0 (Hz), short steps (count, length in s), long steps (count, length in s)
setplot new
let sched = vector(5)
let sched[0] = 2.45e9
let sched[1] = 0
let sched[2] = 0
let sched[3] = 3
let sched[4] = 73.4694e-9
wrdata sweep_long_sched.txt sched
.endc
.end
