iq: output-stage quiescent current from -40 to 85 C, typical corner, untrimmed replica bias
* Fixture: benches/fixture.sp (supply line, ground return, 100 uA into iref); the driver idles between a 100 ohm
* differential source and load, as 50 ohm halves to ground, with no tone; shunt-loss inductor form (lform 1),
* whose DC resistance is that of a real choke.
* At each of five temperatures from -40 to 85 C a transient from the operating point settles for 300 ns and the
* idle currents are averaged over the next 100 ns (an idle current from a transient, not from .op). Iq is the DC
* current of both drain chokes. The deck writes iq.txt: temperature, Iq, N I_rep (2 x 32 x 125 uA) and the idle
* supply power with the reference; its post step (python3 -m rebanto.post iq) prints iq_dev_pct, iq_ma, the
* ratio Iq / (N I_rep) at each temperature and pdc_idle_mw.
.include ../cells/rebanto.spice
.include fixture.sp
Vsup vsup 0 {vdd}
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp inp 0 50
Rsn inn 0 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.save l.xdut.xlcp.l1#branch l.xdut.xlcn.l1#branch i(Vsup) v(vsup)
.control
set num_threads=1
alterparam lform=2
reset
* results in a plot of their own: temperature (C), Iq (A), N I_rep (A), idle supply power with the reference (W)
setplot new
set rp = $curplot
let temp_c = vector(5)
let iq_a = vector(5)
let iref_a = vector(5)
let pdc_w = vector(5)
let k = 0
foreach t -40 -10 27 55 85
  option temp=$t
  tran 1n 400n
  let iqv = -l.xdut.xlcp.l1#branch - l.xdut.xlcn.l1#branch
  let pdcv = -i(Vsup) * v(vsup) + 100e-6 * v(vsup)
  meas tran iq_now avg iqv from=300n to=400n
  meas tran pdc_now avg pdcv from=300n to=400n
  set tp = $curplot
  setplot $rp
  let temp_c[k] = $t
  let iq_a[k] = {$tp}.iq_now
  let iref_a[k] = 2 * 32 * 125e-6
  let pdc_w[k] = {$tp}.pdc_now
  let k = k + 1
end
wrdata iq.txt temp_c iq_a iref_a pdc_w
.endc
.end
