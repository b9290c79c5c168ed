iq_core: quiescent current of the drawn core alone from -40 to 85 C, typical corner, untrimmed replica bias
* rebanto_core (in sign-off its extracted netlist) with what the driver puts round it: the 14 nH drain chokes
* (shunt-loss form) from drp/drn to vdd_d, the 68 nH low-frequency returns from lfp/lfn to vss, 50 ohm loads on
* outp/outn, dp/dn returned through the 6.8 nH tank inductors to the supply (the input stage's filtered vdd_t,
* which carries no DC here), vgo joined to vg as in the system, and vb_tail, vb_casc, vb_in loaded by what the
* input stage hangs on them (its bias MIMs and gates, as capacitors). The fixture gives the 1 nH supply line,
* the ground return and the 100 uA reference through 1 Mohm || 1 pF. As in the iq bench: at each temperature a
* transient settles for 300 ns, Iq is the chokes' DC current averaged over the next 100 ns, and the post step
* (python3 -m rebanto.post iq) prints iq_dev_pct, iq_ma, Iq / (N I_rep) at each temperature and pdc_idle_mw.
.include ../cells/ind_q10.spice
.include ../cells/rebanto_wires.spice
.include ../cells/rebanto_core.spice
.include fixture.sp
Vsup vsup 0 {vdd}
Xcore dp dn gp gn drp drn outp outn lfp lfn iref vg vg vb_tail vb_casc vb_in vddc vdd_d vss vsp vsn rebanto_core
Xw vddc vdd_d drp drn vsp vsn vdd vdd_dp vdd_dn drp_l drn_l vss rebanto_wires
Xlcp drp_l vdd_dp ind_q10 l=14n form={lform} srf=3.2g
Xlcn drn_l vdd_dn ind_q10 l=14n form={lform} srf=3.2g
Xllp lfp vss ind_q10 l=68n form={lform} srf=1.6g
Xlln lfn vss ind_q10 l=68n form={lform} srf=1.6g
Xltp dp vdd ind_q10 l=6.8n form={lform} srf=6g
Xltn dn vdd ind_q10 l=6.8n form={lform} srf=6g
Rlp outp 0 50
Rln outn 0 50
* the input stage's loads on the bias lines: vb_tail 0.5 pF MIM + two 80-finger tail gates, vb_casc 1.82 pF MIM
* + two 24-finger cascode gates, vb_in 0.5 pF MIM (its gates sit behind 5.4 kohm)
Cvbt vb_tail vss 2.3p
Cvbc vb_casc vss 1.9p
Cvbi vb_in vss 0.5p
.save l.xlcp.l1#branch l.xlcn.l1#branch i(Vsup) v(vsup)
.control
set num_threads=1
alterparam lform=1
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
  let iqv = -l.xlcp.l1#branch - l.xlcn.l1#branch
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
