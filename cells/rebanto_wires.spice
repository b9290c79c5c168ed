* rebanto_wires: what capacitance-only extraction leaves out of the drawn core's DC paths, at the core's pins.
* Core side vddc vdd_dc drpc drnc vspc vsnc; outside vdd, vdd_dp vdd_dn (each half's vdd_d pin, to its choke),
* drp drn (the drain pins, to the chokes), vss. Values: the drawn resistance that make layout prints
* (layout/core.py, build/layout/dc_paths.txt); a layout change that moves one by more than 5 % stops make layout.
.subckt rebanto_wires vddc vdd_dc drpc drnc vspc vsnc vdd vdd_dp vdd_dn drp drn vss
* SUPPLY: each half's vdd tab to its feed heads; one core net, so the two halves' paths in parallel
Rwvdd  vdd   vddc   0.038  $ drawn: vdd_p || vdd_n
* CHOKE SUPPLY: the feed's other heads to each half's vdd_d pin
Rwddp  vdd_dc vdd_dp 0.217 $ drawn: vdd_d_p
Rwddn  vdd_dc vdd_dn 0.217 $ drawn: vdd_d_n
* DRAINS: the fingers through the row bars, the spine and both rows of Cout plates to the drp pin
Rwdrp  drpc  drp    0.635  $ drawn: drain_rows_p + drain_p
Rwdrn  drnc  drn    0.635  $ drawn: drain_rows_n + drain_n
* SOURCES: the fingers through the source plate and the strap to each half's own vss pin, then the strap's
* inductance (a 60 um strap about 5 um wide: 0.2 l (ln(2 l / w) + 0.5) nH, l in mm)
Rwsp   vspc  xsp    0.305  $ drawn: source_rows_p + source_p
Lwsp   xsp   vss    0.044n $ drawn: strap_nh_p
Rwsn   vsnc  xsn    0.305  $ drawn: source_rows_n + source_n
Lwsn   xsn   vss    0.044n $ drawn: strap_nh_n
.ends rebanto_wires
