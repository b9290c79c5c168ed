* rebanto_core: the drawn core: output pair, stabilization networks and replica bias, wired.
* dp dn gp gn drp drn outp outn lfp lfn, iref (100 uA in), vgo vg (bias driver out and bias net, one net in the
* system), vb_tail vb_casc vb_in (to the input stage), vdd, vdd_d, vss (substrate), vss_p vss_n (the sources).
.include rebanto_output.spice
.include rebanto_stab.spice
.include rebanto_bias.spice
.subckt rebanto_core dp dn gp gn drp drn outp outn lfp lfn iref vgo vg vb_tail vb_casc vb_in vdd vdd_d vss vss_p vss_n
Xout dp dn gp gn drp drn outp outn lfp lfn vg vdd vdd_d vss vss_p vss_n rebanto_output
Xstab gp gn drp drn vdd_d vdd vss vss_p vss_n rebanto_stab
Xbias iref vgo vg vb_tail vb_casc vb_in vdd vdd_d vss rebanto_bias
.ends rebanto_core
