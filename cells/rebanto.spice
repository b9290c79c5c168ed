* rebanto: top level of the driver: the leaf cells rebanto_input and rebanto_core, the drawn core's unextracted
* DC paths (rebanto_wires) and the off-core inductors (ind_q10 in the fixture's form lform, 0 to 2). rebanto_nodes
* also brings out gp gn drp drn, vgo vg, g1p c1p dp for the K_T and loop benches; rebanto has the seven ports.
.include ind_q10.spice
.include rebanto_wires.spice
.subckt rebanto_nodes inp inn outp outn vdd vss iref gp gn drp drn vgo vg g1p c1p dp
Xin inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p rebanto_input
Xcore dp dn gp gn drp drn outp outn lfp lfn iref vgo vg vb_tail vb_casc vb_in vddc vdd_d vss vsp vsn rebanto_core
* DRAWN DC PATHS that extraction leaves out, at the core's pins
Xw vddc vdd_d drp drn vsp vsn vdd vdd_dp vdd_dn drp_l drn_l vss rebanto_wires
* INTERSTAGE TANK: 6.8 nH (0402 parts, +-2 %) with the ~0.56 pF at dp/gp (output gate with Miller, gate RC,
* cascode drain, Cc's bottom plate, the drawn wiring), set between a part with no winding capacitance and one
* at its least self-resonance (design notes 27). srf 6 GHz: 6.8 and 7.5 nH 0402 wire-wound chip parts reach
* 6.0 GHz at least (Delta Electronics, Wire-wound chip inductor 0402HM series, Range of Application)
Xltp dp vdd_t ind_q10 l={6.8n*(1+ltol_t)} form={lform} srf=6g
Xltn dn vdd_t ind_q10 l={6.8n*(1+ltol_t)} form={lform} srf=6g
* DRAIN CHOKES: 14 nH with the ~0.33 pF at the drain near the band; the node's Q is below 1 (50 ohm load, Rch),
* so 12 to 16 nH moves the gain by about 0.1 dB. srf 3.2 GHz: 13 and 15 nH 0402 parts reach 3.45 and 3.28 GHz
* at least (Coilcraft, 0402CS Series (1005) chip inductors, SRF min column). Each lands on its half's vdd_d pin
Xlcp drp_l vdd_dp ind_q10 l={14n*(1+ltol_c)} form={lform} srf=3.2g
Xlcn drn_l vdd_dn ind_q10 l={14n*(1+ltol_c)} form={lform} srf=3.2g
* LOW-FREQUENCY OUTPUT LOSS RETURNS (R4): 68 nH is 1 kohm at 2.45 GHz, 4 ohm at 10 MHz. srf 1.6 GHz: 56 and 72 nH
* 0402 parts reach 1.9 and 1.65 GHz at least (Delta Electronics, Wire-wound chip inductor 0402HR series, Range of
* Application); above it the part is about 145 fF, still near 800 ohm at 2.45 GHz beside Rlf's 200 ohm
Xllp lfp vss ind_q10 l={68n*(1+ltol_lf)} form={lform} srf=1.6g
Xlln lfn vss ind_q10 l={68n*(1+ltol_lf)} form={lform} srf=1.6g
.ends rebanto_nodes
.subckt rebanto inp inn outp outn vdd vss iref
Xn inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.ends rebanto
