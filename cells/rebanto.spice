* rebanto: top level of the driver. Only wiring and the off-core lumped inductors (ind_q10, Q 10 at 2.45 GHz)
* stand here; the blocks are the leaf cells rebanto_input and rebanto_core. The global parameter lform picks
* the inductor form (0 series loss, 1 shunt loss); the benches' fixture sets it.
* rebanto_nodes brings out the probe nodes for the K_T and bias-loop benches:
*   gp gn drp drn (output gates and drains), vgo vg (bias loop, joined in rebanto), g1p c1p dp (gate and drain
*   of the p-side input device, drain of its cascode).
* rebanto has the seven system ports: inp inn outp outn vdd vss iref.
.include ind_q10.spice
.subckt rebanto_nodes inp inn outp outn vdd vss iref gp gn drp drn vgo vg g1p c1p dp
Xin inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p rebanto_input
Xcore dp dn gp gn drp drn outp outn lfp lfn iref vgo vg vb_tail vb_casc vb_in vdd vdd_d vss rebanto_core
* interstage tank: 6.8 nH (0402 parts: +-2 %) with the ~0.56 pF at dp/gp (output gate with Miller, gate RC,
* cascode drain, Cc's bottom plate and the drawn core's wiring, extracted). 7.5 nH centred it at 2.45 GHz with no
* winding capacitance (retuned from 8.2 nH after extraction, design notes 20); 6.8 nH sets the band between a
* part with none (forms 0, 1) and one at its least self-resonance, 6 GHz (form 2: 103 fF across it), on the
* extracted core (design notes 24). srf 6 GHz: 6.8 and 7.5 nH 0402 wire-wound chip parts reach 6.0 GHz at least
* (Delta Electronics, Wire-wound chip inductor 0402HM series, Range of Application); the 4.8 GHz of the Coilcraft
* 0402CS series does not serve
Xltp dp vdd_t ind_q10 l={6.8n*(1+ltol_t)} form={lform} srf=6g
Xltn dn vdd_t ind_q10 l={6.8n*(1+ltol_t)} form={lform} srf=6g
* drain chokes: 14 nH resonates the ~0.33 pF drain capacitance (device, Cout's bottom plates, the drawn
* wiring) near the band; the node's Q is below 1 (50 ohm load, Rch), so 12 to 16 nH moves the gain by about
* 0.1 dB (design notes 20). srf 3.2 GHz: 13 and 15 nH 0402 parts reach 3.45 and 3.28 GHz at least (Coilcraft,
* 0402CS Series (1005) chip inductors, SRF min column); the kit's own spiral ratio (205 fF across 9.92 nH) would
* put a 14 nH spiral at 2.5 GHz, in the band
Xlcp drp vdd_d ind_q10 l={14n*(1+ltol_c)} form={lform} srf=3.2g
Xlcn drn vdd_d ind_q10 l={14n*(1+ltol_c)} form={lform} srf=3.2g
* low-frequency output loss returns (R4): 68 nH is 1 kohm at 2.45 GHz, 4 ohm at 10 MHz. srf 1.6 GHz: 56 and
* 72 nH 0402 parts reach 1.9 and 1.65 GHz at least (Delta Electronics, Wire-wound chip inductor 0402HR series,
* Range of Application); above it the part is about 145 fF, still near 800 ohm at 2.45 GHz beside Rlf's 200 ohm
Xllp lfp vss ind_q10 l={68n*(1+ltol_lf)} form={lform} srf=1.6g
Xlln lfn vss ind_q10 l={68n*(1+ltol_lf)} form={lform} srf=1.6g
.ends rebanto_nodes
.subckt rebanto inp inn outp outn vdd vss iref
Xn inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.ends rebanto
