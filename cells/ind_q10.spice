* ind_q10: lumped inductor model, Q = 10 at 2.45 GHz, for the off-core tanks, chokes and supply lines.
* Ports a b; parameters l (henry) and form: 0 = series loss (R = w0 L / 10, R7's optimistic
* form below the band), 1 = shunt loss (Rp across L with a small DC resistance, Q still 10 at 2.45 GHz, far
* less damping at low frequency). Benches run both forms and keep the worse figure.
.subckt ind_q10 a b l=1n form=0
.param xl0 = {2*3.141592653589793*2.45e9*l}
L1 a m {l}
* series form: Q = xl0 / (xl0/10) = 10; shunt form: Rdc gives Q 200, Rp = 10.53 xl0 brings the total to Q 10
R1 m b {form == 0 ? xl0/10 : xl0/200}
R2 a m {form == 0 ? 1e12 : xl0*200/19}
.ends ind_q10
