comp: gain compression at 3 dBm output, supply power and device peaks, 2.45 GHz tone stepped in power
* Fixture: the shared one (fixture.sp: 1 nH supply line, 0.15 nH and 0.05 nH ground return, 100 uA reference
* current), a 100 ohm differential source and load as two 50 ohm halves to ground, and the shunt-loss inductor form,
* whose DC resistance is that of a real choke (the series form puts w0 L / 10 in each inductor's DC path).
* The tone's available power rises in twenty steps: -25 dBm for the small-signal gain, then -20 to -2 dBm in 1 dB
* steps, so that 3 dBm output is bracketed within 1 dB at every corner, 20 dB of gain included. Each step is held
* 30 cycles (12.2449 ns).
* The deck writes, for its post step (python3 -m rebanto.post comp): the source EMF and the output, differential;
* the interstage voltage; the supply voltage and current; the output devices' drain-source and gate-drain voltages;
* and the schedule (f0, the step, the number of steps, the settling time before each step's fit, the reference's
* power), at the end of the control block, which must match the source above.
.include ../cells/rebanto.spice
.include fixture.sp
.param f0=2.45g
Vsup vsup 0 {vdd}
* differential EMF, amplitude of each step (V peak, differential) = sqrt(8 * 100 ohm * Pav)
Bep ep 0 V = 0.5*pwl(time,
+ 0, 0.05030, 12.2449n, 0.05030,
+ 12.2499n, 0.08944, 24.4898n, 0.08944,
+ 24.4948n, 0.10036, 36.7347n, 0.10036,
+ 36.7397n, 0.11260, 48.9796n, 0.11260,
+ 48.9846n, 0.12634, 61.2245n, 0.12634,
+ 61.2295n, 0.14176, 73.4694n, 0.14176,
+ 73.4744n, 0.15905, 85.7143n, 0.15905,
+ 85.7193n, 0.17846, 97.9592n, 0.17846,
+ 97.9642n, 0.20024, 110.2041n, 0.20024,
+ 110.2091n, 0.22467, 122.4490n, 0.22467,
+ 122.4540n, 0.25208, 134.6939n, 0.25208,
+ 134.6989n, 0.28284, 146.9388n, 0.28284,
+ 146.9438n, 0.31735, 159.1837n, 0.31735,
+ 159.1887n, 0.35608, 171.4286n, 0.35608,
+ 171.4336n, 0.39953, 183.6735n, 0.39953,
+ 183.6785n, 0.44828, 195.9184n, 0.44828,
+ 195.9234n, 0.50297, 208.1633n, 0.50297,
+ 208.1683n, 0.56435, 220.4082n, 0.56435,
+ 220.4132n, 0.63321, 232.6531n, 0.63321,
+ 232.6581n, 0.71047, 244.8980n, 0.71047) * sin(2*3.141592653589793*f0*time)
Ben en 0 V = -v(ep)
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp ep inp 50
Rsn en inn 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.save v(ep) v(en) v(outp) v(outn) v(dp) v(xdut.dn) v(vsup) i(Vsup) v(drp) v(drn) v(gp) v(gn) v(vss)
.control
set num_threads=1
alterparam lform=1
reset
tran 2p 244.90n 0 4p
let vs = v(ep) - v(en)
let vo = v(outp) - v(outn)
let vi2 = v(dp) - v(xdut.dn)
let idd = -i(Vsup)
let vsup = v(vsup)
let vdsp = v(drp) - v(vss)
let vdsn = v(drn) - v(vss)
let vgdp = v(gp) - v(drp)
let vgdn = v(gn) - v(drn)
wrdata comp.txt vs vo vi2 idd vsup vdsp vdsn vgdp vgdn
let pref = 100e-6 * mean(vsup)
set tp = $curplot
* schedule, in a plot of its own: f0 (Hz), t_step (s), n_steps, t_settle (s), reference power (W, 100 uA from
* the supply)
setplot new
let sched = vector(5)
let sched[0] = 2.45e9
let sched[1] = 12.2449e-9
let sched[2] = 20
let sched[3] = 5e-9
let sched[4] = {$tp}.pref
wrdata comp_sched.txt sched
.endc
.end
