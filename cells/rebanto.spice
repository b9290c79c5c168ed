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
* interstage tank: 7.5 nH resonates the ~0.56 pF at dp/gp (output gate with Miller, gate RC, cascode drain,
* Cc's bottom plate and the drawn core's wiring, extracted) at 2.45 GHz, centred between ss_hot (cap high) and
* ff_cold (cap low); retuned from 8.2 nH after extraction (design notes 20)
Xltp dp vdd_t ind_q10 l=7.5n form={lform}
Xltn dn vdd_t ind_q10 l=7.5n form={lform}
* drain chokes: 14 nH resonates the ~0.33 pF drain capacitance (device, Cout's bottom plates, the drawn
* wiring) near the band; the node's Q is below 1 (50 ohm load, Rch), so 12 to 16 nH moves the gain by about
* 0.1 dB (design notes 20)
Xlcp drp vdd_d ind_q10 l=14n form={lform}
Xlcn drn vdd_d ind_q10 l=14n form={lform}
* low-frequency output loss returns (R4): 68 nH is 1 kohm at 2.45 GHz, 4 ohm at 10 MHz
Xllp lfp vss ind_q10 l=68n form={lform}
Xlln lfn vss ind_q10 l=68n form={lform}
.ends rebanto_nodes
.subckt rebanto inp inn outp outn vdd vss iref
Xn inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
.ends rebanto
