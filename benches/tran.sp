tran: the whole driver powered up from zero, kicked off-balance, then amplifying a -20 dBm available 2.45 GHz tone
* Fixture: the shared one (fixture.sp: 1 nH supply line, 0.15 nH and 0.05 nH ground return, 100 uA reference
* current), a 100 ohm differential source and load as two 50 ohm halves to ground, and the shunt-loss inductor form,
* as in the other large-signal benches.
* The supply and the reference current ramp from zero in 100 ns (the start-up record: no block needs help to
* start). From 250 to 350 ns no tone is applied; at 255 ns a 20 mV, 1 ns kick in series with the p side's EMF
* reaches inp through its 50 ohm source resistor (V1). The tone starts at 350 ns and runs to 550 ns.
* The deck writes, for its post step (python3 -m rebanto.post tran): the source EMF and the output, differential;
* the common-mode output; the kick's EMF; the output stage's current through its two drain chokes (their
* inductors' own branch currents, so nothing is added to the driver); the iref pin's voltage and the bench supply's
* (the reference's compliance at idle); and the schedule of its windows, at the end of the control block, which
* must match the sources above.
.include ../cells/rebanto.spice
.include fixture.sp
.param f0=2.45g
Vsup vsup 0 pwl(0 0 100n {vdd})
* differential EMF: -20 dBm available into 100 ohm is 89.443 mV peak, differential
Bep ep 0 V = 0.5*0.089443*sin(2*3.141592653589793*f0*(time-350n))*u(time-350n)
Ben en 0 V = -v(ep)
* 100 ohm differential source and load, as two 50 ohm halves to ground. The V1 kick (20 mV, 1 ns, in the tone-off
* window) is in series with the p side's EMF alone and reaches inp through Rsp.
Vkick kp ep pulse(0 20m 255n 50p 50p 1n)
Rsp kp inp 50
Rsn en inn 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref rebanto
.save v(ep) v(en) v(kp) v(outp) v(outn) l.xdut.xn.xlcp.l1#branch l.xdut.xn.xlcn.l1#branch v(iref) v(vsup)
* reltol 1e-4, as in comp (where ngspice's default 1e-3 let the compression scatter with the time step); here it
* takes 5 % more time points. The largest step stays 10 ps: the gain reads 0.05 to 0.07 dB below its value at 2.5 ps
* (Convergence of the transient benches, make convergence), against a margin of 1.8 dB on its rows.
.options reltol=1e-4 trtol=1
.control
set num_threads=1
alterparam lform=2
alterparam iref_t0=0
alterparam tramp=100n
reset
tran 2p 550n 0 10p uic
let vs = v(ep) - v(en)
let vo = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let vk = v(kp) - v(ep)
* the output stage's current: both drain chokes, from vdd_d into the drains
let iout = -(l.xdut.xn.xlcp.l1#branch + l.xdut.xn.xlcn.l1#branch)
* the iref pin, fed by the fixture's 100 uA mirror output from vsup, and the bench supply
let viref = v(iref)
let vsup = v(vsup)
wrdata tran.txt vs vo vc vk iout viref vsup
* schedule, in a plot of its own: f0, tone-off window start and end, window 1 start and end, window 2 start and
* end (s); the kick's start, its whole length with edges (s) and its EMF (V), as in Vkick; the kick's early and
* late windows, start and end (s); the quiet window's start (s; it ends with the tone-off window); the supply
* ramp's start (s), from which the power-up time counts
setplot new
let sched = vector(16)
let sched[0] = 2.45e9
let sched[1] = 250e-9
let sched[2] = 350e-9
let sched[3] = 450e-9
let sched[4] = 500e-9
let sched[5] = 500e-9
let sched[6] = 550e-9
let sched[7] = 255e-9
let sched[8] = 1.1e-9
let sched[9] = 20e-3
let sched[10] = 256.5e-9
let sched[11] = 261.5e-9
let sched[12] = 266.5e-9
let sched[13] = 271.5e-9
let sched[14] = 280e-9
let sched[15] = 0
wrdata tran_sched.txt sched
.endc
.end
