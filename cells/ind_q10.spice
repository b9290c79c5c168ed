* ind_q10: lumped inductor model, Q = 10 at 2.45 GHz, for the off-core tanks, chokes and supply lines.
* Ports a b; parameters l (henry), form and srf (hertz): 0 = series loss (R = w0 L / 10, R7's optimistic form
* below the band), 1 = shunt loss (Rp across L with a small DC resistance, Q still 10 at 2.45 GHz, far less
* damping at low frequency), 2 = shunt loss with the winding capacitance of a part whose self-resonance is srf
* (D3): Cw = 1 / ((2 pi srf)^2 l) across the part, so that it turns capacitive above srf. Cw adds susceptance
* only, so the loss conductance at 2.45 GHz is form 1's, and so is the DC resistance, that of a real part (the
* large-signal benches may run it). srf = 0 (the default) gives form 2 no winding capacitance (the fixture's
* supply line and ground return). Benches run all three forms and keep the worst.
* ltol_t, ltol_c, ltol_lf: the relative error of the driver's tank, choke and return parts (cells/rebanto.spice),
* zero here; only the crossing corners at the parts' tolerance limits set them (a corner's parameters follow).
.param ltol_t=0 ltol_c=0 ltol_lf=0
.subckt ind_q10 a b l=1n form=0 srf=0
.param xl0 = {2*3.141592653589793*2.45e9*l}
* winding capacitance, form 2 with srf > 0 only; 1e-21 F (none) otherwise
C1 a b {(form == 2) && (srf > 0) ? 1/((2*3.141592653589793*max(srf, 1))^2*l) : 1e-21}
L1 a m {l}
* series form: Q = xl0 / (xl0/10) = 10; shunt form: Rdc gives Q 200, Rp = 10.53 xl0 brings the total to Q 10
R1 m b {form == 0 ? xl0/10 : xl0/200}
R2 a m {form == 0 ? 1e12 : xl0*200/19}
.ends ind_q10
