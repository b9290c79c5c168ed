* rebanto: top level of the driver: the leaf cells rebanto_input and rebanto_core, the drawn core's unextracted
* DC paths (rebanto_wires) and the off-core inductors (ind_q10, form from the fixture's lform). rebanto_nodes
* also brings out gp gn drp drn, vgo vg, g1p c1p dp for the K_T and loop benches; rebanto has the seven ports.
.include ind_q10.spice
.include rebanto_wires.spice
.subckt rebanto_nodes inp inn outp outn vdd vss iref gp gn drp drn vgo vg g1p c1p dp
Xin inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p rebanto_input
Xcore dp dn gp gn drp drn outp outn lfp lfn iref vgo vg vb_tail vb_casc vb_in vddc vdd_d vss vsp vsn rebanto_core
* the drawn DC paths that extraction leaves out, at the core's pins
Xw vddc vdd_d drp drn vsp vsn vdd vdd_dp vdd_dn drp_l drn_l vss rebanto_wires
* interstage tank: 7.5 nH resonates the ~0.56 pF at dp/gp (output gate with Miller, gate RC, cascode drain,
* Cc's bottom plate and the drawn core's wiring, extracted) at 2.45 GHz, centred between ss_hot (cap high) and
* ff_cold (cap low); retuned from 8.2 nH after extraction (design notes 20)
Xltp dp vdd_t ind_q10 l=7.5n form={lform}
Xltn dn vdd_t ind_q10 l=7.5n form={lform}
* drain chokes: 14 nH resonates the ~0.33 pF drain capacitance (device, Cout's bottom plates, the drawn
* wiring) near the band; the node's Q is below 1 (50 ohm load, Rch), so 12 to 16 nH moves the gain by about
* 0.1 dB (design notes 20)
Xlcp drp_l vdd_dp ind_q10 l=14n form={lform}
Xlcn drn_l vdd_dn ind_q10 l=14n form={lform}
* low-frequency output loss returns (R4): 68 nH is 1 kohm at 2.45 GHz, 4 ohm at 10 MHz
Xllp lfp vss ind_q10 l=68n form={lform}
Xlln lfn vss ind_q10 l=68n form={lform}
.ends rebanto_nodes
.subckt rebanto inp inn outp outn vdd vss iref
Xn inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.ends rebanto
