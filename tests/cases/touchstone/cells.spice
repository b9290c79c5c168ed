* The cells of bench sp
* rebanto_core, extracted by Magic
.subckt rebanto_core dp dn gp gn drp drn outp outn lfp lfn iref vgo vg vb_tail vb_casc vb_in vdd vdd_d vss vss_p vss_n
* (the extracted devices are left out of this excerpt)
.ends
* rebanto_input
.subckt rebanto_input inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p
* (the schematic's devices are left out of this excerpt)
.ends
