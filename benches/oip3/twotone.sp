twotone: the whole driver under two equal tones at 2.445 and 2.455 GHz, two drive steps, for the OIP3
* Outside CI: run by `make oip3-transistors` through benches/oip3/oip3.toml (python3 -m rebanto.oip3bench,
* which includes the corner's header and cells above this text). Two equal tones, f1 = 2.445 GHz and
* f2 = 2.455 GHz, 10 MHz apart about the band centre, as a differential EMF behind the 100 ohm source (two 50 ohm
* halves), into the 100 ohm load. Per-tone available power -20 dBm, then -14 dBm; each step is held 351 ns:
* 150 ns to settle, then a 200 ns window, one whole period of 5 MHz (the largest frequency of which both tones are
* whole multiples, so every product m f1 + n f2 has a whole number of cycles in it), then 1 ns that no window uses
* (the post step ends its window at least 0.01 cycle before the step's end). The post step (python3 -m rebanto.post
* twotone) fits DC and every product up to fifth order over each window and prints oip3_dbm, im3_dbc, gain_db
* (the -20 dBm step), the same with the suffix _s1 (the -14 dBm step) and im3_slope.
* Settling, 150 ns (runs on an earlier tree of the driver, like the step figures below): with the -20 dBm tones applied at t = 0 and held for 1.1 us, a 200 ns window from 20 ns read
* OIP3 0.29 dB high (IM3 0.6 dB low) against later windows, which agree within 0.01 dB from 100 ns on; after the
* step to -14 dBm, windows from 100 ns on agree within 0.002 dB (tt, extracted core, 10 ps steps).
* Largest time step 2.5 ps. The fit needs only 8 points a cycle of 5 f2 = 12.275 GHz (10.18 ps), but the figures
* move with the step (tt, extracted core, this schedule): at 10 / 2.5 / 1.25 ps, oip3_dbm 11.995 / 12.140 / 12.162,
* oip3_s1_dbm 14.904 / 14.845 / 14.930, gain_s1_db 15.165 / 15.388 / 15.546. At 2.5 ps the -20 dBm step is within
* 0.03 dB of the 1.25 ps run; the -14 dBm step, near output P1dB in its peaks, still moves by 0.09 dB in OIP3
* and 0.16 dB in gain from 2.5 to 1.25 ps. A run takes about 9 minutes at 2.5 ps on one thread.
* Winding inductor form, as in the other large-signal benches and the model's sweep (like with like).
* Keep f1, f2, the step, the settling time and the
* number of steps equal to the schedule written at the end of the control block.
.include ../../cells/rebanto.spice
.include ../fixture.sp
.param f1=2.445g f2=2.455g
Vsup vsup 0 {vdd}
* differential EMF: each tone's peak (V, differential) = sqrt(8 * 100 ohm * Pav): -20 dBm 0.089443 V,
* -14 dBm 0.178462 V; the step changes over 5 ps at 351 ns
Bep ep 0 V = 0.5*pwl(time, 0, 0.089443, 351n, 0.089443, 351.005n, 0.178462, 702n, 0.178462)
+ * (sin(2*3.141592653589793*f1*time) + sin(2*3.141592653589793*f2*time))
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
tran 1p 702n 0 2.5p
let vs = v(ep) - v(en)
let vo = v(outp) - v(outn)
wrdata twotone.txt vs vo
* schedule, in a plot of its own: f1 (Hz), f2 (Hz), t_step (s), n_steps, t_settle (s)
setplot new
let sched = vector(5)
let sched[0] = 2.445e9
let sched[1] = 2.455e9
let sched[2] = 351e-9
let sched[3] = 2
let sched[4] = 150e-9
wrdata twotone_sched.txt sched
.endc
.end
