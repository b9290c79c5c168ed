tran: the whole driver powered up from zero, kicked off-balance, then amplifying a -20 dBm available 2.45 GHz tone
* The supply and the reference current ramp from zero in 100 ns (the start-up record: no block needs help to
* start). From 250 to 350 ns no tone is applied. At 255 ns a 20 mV, 1 ns kick in series with the p side's EMF
* reaches inp through its 50 ohm source resistor (V1: the driver is exactly symmetric, so nothing else starts a
* differential mode); it excites both the differential and the common-mode output. The tone starts at 350 ns.
* The post step (python3 -m rebanto.post tran) refuses a gain figure (R3, V1) when
*   - the ring of either mode, rms about a straight line, falls less than 20 dB from the early window
*     (256.5-261.5 ns) to the late window (266.5-271.5 ns) after the kick (printed: kick_decay_dm_db,
*     kick_decay_cm_db);
*   - either output is not quiet (-40 dBc of the tone) from 280 to 350 ns, after the ring-down;
*   - the residual of the tone and its harmonics, fitted over whole cycles in the windows 450-500 and 500-550 ns,
*     is above -40 dBc, or the fundamental moves more than 0.05 dB between them.
* Shunt-loss inductor form, as in the other large-signal benches.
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
.save v(ep) v(en) v(kp) v(outp) v(outn)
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
wrdata tran.txt vs vo vc vk
* schedule, in a plot of its own: f0, tone-off window start and end, window 1 start and end, window 2 start and
* end (s); the kick's start, its whole length with edges (s) and its EMF (V), as in Vkick; the kick's early and
* late windows, start and end (s); the quiet window's start (s; it ends with the tone-off window)
setplot new
let sched = vector(15)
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
wrdata tran_sched.txt sched
.endc
.end
