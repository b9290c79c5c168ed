comp: gain compression at 3 dBm output, supply power and device peaks, 2.45 GHz tone stepped in power
* Fixture: the shared one (fixture.sp: 1 nH supply line, 0.15 nH and 0.05 nH ground return, 100 uA reference
* current), a 100 ohm differential source and load as two 50 ohm halves to ground, and the shunt-loss inductor form,
* whose DC resistance is that of a real choke (the series form puts w0 L / 10 in each inductor's DC path).
* The tone's available power rises in twenty steps: -25 dBm for the small-signal gain, then -20 to -2 dBm in 1 dB
* steps, so that 3 dBm output is bracketed within 1 dB at every corner, 20 dB of gain included. Each step is held
* 60 cycles (24.4898 ns), about 1.2 times the driver's bias memory (about 20 ns): held 30 cycles, the compression
* read 0.07 to 0.08 dB above its value with each step held 147 cycles (60 ns), held 60 cycles 0.02 dB above it
* (Convergence of the transient benches, make convergence). The fit takes the last 7.2449 ns of each step.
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
+ 0.0000n, 0.05030, 24.4898n, 0.05030,
+ 24.4948n, 0.08944, 48.9796n, 0.08944,
+ 48.9846n, 0.10036, 73.4694n, 0.10036,
+ 73.4744n, 0.11260, 97.9592n, 0.11260,
+ 97.9642n, 0.12634, 122.4490n, 0.12634,
+ 122.4540n, 0.14176, 146.9388n, 0.14176,
+ 146.9438n, 0.15905, 171.4286n, 0.15905,
+ 171.4336n, 0.17846, 195.9184n, 0.17846,
+ 195.9234n, 0.20024, 220.4082n, 0.20024,
+ 220.4132n, 0.22467, 244.8980n, 0.22467,
+ 244.9030n, 0.25208, 269.3878n, 0.25208,
+ 269.3928n, 0.28284, 293.8776n, 0.28284,
+ 293.8826n, 0.31735, 318.3673n, 0.31735,
+ 318.3723n, 0.35608, 342.8571n, 0.35608,
+ 342.8621n, 0.39953, 367.3469n, 0.39953,
+ 367.3519n, 0.44828, 391.8367n, 0.44828,
+ 391.8417n, 0.50297, 416.3265n, 0.50297,
+ 416.3315n, 0.56435, 440.8163n, 0.56435,
+ 440.8213n, 0.63321, 465.3061n, 0.63321,
+ 465.3111n, 0.71047, 489.7959n, 0.71047) * sin(2*3.141592653589793*f0*time)
Ben en 0 V = -v(ep)
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp ep inp 50
Rsn en inn 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.save v(ep) v(en) v(outp) v(outn) v(dp) v(xdut.dn) v(vsup) i(Vsup) v(drp) v(drn) v(gp) v(gn) v(vss)
* reltol 1e-4: at ngspice's default 1e-3 the compression scattered by 0.2 dB with the time step; 1e-5 reads within
* 0.01 dB of 1e-4 (Convergence of the transient benches). trtol 1 changes no step here (the largest step rules).
.options reltol=1e-4 trtol=1
.control
set num_threads=1
alterparam lform=2
reset
tran 2p 489.796n 0 4p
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
let sched[1] = 24.4897959e-9
let sched[2] = 20
let sched[3] = 17.2448959e-9
let sched[4] = {$tp}.pref
wrdata comp_sched.txt sched
.endc
.end
