* rebanto_output: class-AB differential common-source output pair, AC-coupled from the interstage tank,
* biased from vg, with output DC blocks, low-frequency output loss and the drain supply feed.
* dp dn (tank, in), gp gn (gates), drp drn (drains, to the chokes), outp outn (RF out), lfp lfn (to the
* off-core low-frequency inductors), vg (bias), vdd, vdd_d (choke supply, out), vss.
.subckt rebanto_output dp dn gp gn drp drn outp outn lfp lfn vg vdd vdd_d vss
* interstage coupling: one 30 um MIM unit, 1.82 pF, 36 ohm at 2.45 GHz, small against the tank's few hundred
* ohms; with Rb a 16 MHz bias corner. Bottom plate (second terminal) on dp/dn, where the tank retunes it
XCcp gp dp sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.82 pF
XCcn gn dn sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.82 pF
* gate bias from the replica: 5.4 kohm loads the tank by only 0.2 mS and isolates vg's driver from the RF
XRbp vg gp vss sky130_fd_pr__res_high_po w=0.35 l=4.5             $ 5.4 kohm
XRbn vg gn vss sky130_fd_pr__res_high_po w=0.35 l=4.5             $ 5.4 kohm
* output devices: 128 unit fingers (2 um / 0.15 um) a side, drawn as four rows of 32 (one instance a row), at 4 mA (32 x the 125 uA replica): Vgs near 0.75 V at tt,
* just under this device's IM3 minimum (0.77 V in a DC sweep of g3), where class-AB expansion offsets the
* compression; into the ~29 ohm drain load (50 || 84 ohm || losses) the stage gains about 1.5 dB at tt, 0 dB
* at ss_hot (comp, design notes 13)
XMp1 drp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp2 drp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp3 drp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp4 drp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn1 drn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn2 drn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn3 drn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn4 drn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
* output DC blocks: four 30 um MIM units, 7.3 pF, 9 ohm at 2.45 GHz in series with the 50 ohm load; bottom plates
* on the drain, where the choke retunes their 72 fF to substrate (S5)
XCop1 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop2 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop3 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop4 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon1 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon2 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon3 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon4 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* low-frequency output loss (R4): 200 ohm to an off-core 68 nH, so each port sees real loss (l 0.51: the kit's
* generator draws a 0.5 um strip that fails Magic's own P+poly.1a rule, S1)
* below ~200 MHz (|S22| about 0.1 at 10 MHz) and costs about 0.2 dB at 2.45 GHz
XRlfp outp lfp vss sky130_fd_pr__res_high_po w=2.85 l=0.51         $ 200 ohm
XRlfn outn lfn vss sky130_fd_pr__res_high_po w=2.85 l=0.51         $ 200 ohm
* drain supply feed (oxide stress, P1): 23.5 ohm drops about 0.2 V at the 8 mA idle and
* 0.3 V at 3 dBm, so the drain peaks stay below 1.98 V at 1.98 V supply (comp.vds_max_v 1.84 V at ff_cold) while
* ss_hot keeps its headroom (35 ohm cost 0.16 dB more compression there); six wide strips, ~0.4 mA/um
XRd1 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd2 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd3 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd4 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd5 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd6 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
* choke supply decoupling: five 30 um MIM units, 9.1 pF, 7 ohm at 2.45 GHz, and with the 23.5 ohm feed a
* 740 MHz corner; bottom plates on vss
XCd1 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd2 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd3 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd4 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd5 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* estimated wire loads (not devices; every name starts with Cw, which the LVS netlist leaves out): gate and drain
* buses across the four rows of each device; the layout's gate-to-drain coupling allowance (S2); the MIM bottom
* plates to substrate, about 18 fF a 30 um unit (S5). Gate and drain buses and Cc's bottom plate are set to the
* drawn core's extracted figures (signoff extract: gp to vss 51.6 fF, drp to vss 149.6 fF with the bottom plates,
* dp to vss 23.3 fF, gp to drp 9.5 fF), so that the schematic rows see what the drawn core adds
Cwgp gp vss 50f $ gate straps and spine, 8 fF estimated before drawing
Cwgn gn vss 50f
Cwdp drp vss 78f $ drain bars and spine, 10 fF estimated before drawing
Cwdn drn vss 78f
Cwgdp gp drp 10f $ layout gate-to-drain coupling allowance (9.5 fF extracted)
Cwgdn gn drn 10f
Cwbcp dp vss 23f $ Cc's bottom plate and its tab
Cwbcn dn vss 23f
Cwbop drp vss 72f $ Cout's four bottom plates
Cwbon drn vss 72f
.ends rebanto_output
