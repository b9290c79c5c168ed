* rebanto_output: class-AB differential common-source output pair, AC-coupled from the interstage tank.
* dp dn (tank), gp gn (gates), drp drn (drains, to the chokes), outp outn, lfp lfn (to the off-core 68 nH), vg
* (bias), vdd, vdd_d (choke supply), vss (substrate), vss_p vss_n (each device's sources, own strap and pin).
.subckt rebanto_output dp dn gp gn drp drn outp outn lfp lfn vg vdd vdd_d vss vss_p vss_n
* INTERSTAGE COUPLING: 36 ohm at 2.45 GHz, small against the tank; bottom plate on dp/dn, where the tank retunes it
XCcp gp dp sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.82 pF
XCcn gn dn sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.82 pF
* GATE BIAS from the replica: loads the tank by 0.2 mS; with Cc a 16 MHz corner
XRbp vg gp vss sky130_fd_pr__res_high_po w=0.35 l=4.5             $ 5.4 kohm
XRbn vg gn vss sky130_fd_pr__res_high_po w=0.35 l=4.5             $ 5.4 kohm
* OUTPUT DEVICES: 128 unit fingers (2 um / 0.15 um) a side, four rows of 32, 4 mA a side (32 x the 125 uA
* replica): Vgs near 0.75 V at tt, just under the device's IM3 minimum (0.77 V), so class-AB expansion offsets
* compression. Sources on the half's own net: the drawn strap to its pin is in rebanto_wires
XMp1 drp gp vss_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp2 drp gp vss_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp3 drp gp vss_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMp4 drp gp vss_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn1 drn gn vss_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn2 drn gn vss_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn3 drn gn vss_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XMn4 drn gn vss_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
* OUTPUT DC BLOCKS: 7.3 pF, 9 ohm at 2.45 GHz in series with the 50 ohm load; bottom plates on the drain, where
* the choke retunes their 72 fF to substrate
XCop1 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop2 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop3 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCop4 outp drp sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon1 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon2 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon3 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCon4 outn drn sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* LOW-FREQUENCY OUTPUT LOSS (R4): 200 ohm to the off-core 68 nH gives each port real loss below ~200 MHz
* (|S22| about 0.1 at 10 MHz) for about 0.2 dB at 2.45 GHz; l 0.51, the kit's least clean length (S1)
XRlfp outp lfp vss sky130_fd_pr__res_high_po w=2.85 l=0.51         $ 200 ohm
XRlfn outn lfn vss sky130_fd_pr__res_high_po w=2.85 l=0.51         $ 200 ohm
* DRAIN FEED (P1): 23.5 ohm drops 0.2 V at idle and 0.3 V at 3 dBm, so the drains stay under 1.98 V at a 1.98 V
* supply while ss_hot keeps its headroom; three strips a half, each half's between its own vdd and vdd_d pins
XRd1 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd2 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd3 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd4 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd5 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
XRd6 vdd vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.2         $ 141 ohm
* CHOKE SUPPLY DECOUPLING: 9.1 pF, 7 ohm at 2.45 GHz, with the feed a 740 MHz corner; bottom plates on vss
XCd1 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd2 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd3 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd4 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCd5 vdd_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* ESTIMATED WIRE LOADS (names start with Cw; the LVS netlist leaves them out), set to the drawn core's
* extraction (signoff extract, C only): the drain metal to substrate and supplies and under the source plate,
* the gate metal beside it, the gate-to-drain coupling allowance (S2, 9.1 fF extracted), the MIM bottom plates
Cwgp  gp  vss   30f  $ gate straps and spine
Cwgn  gn  vss   30f
Cwgsp gp  vss_p 29f  $ gate metal under the source plate
Cwgsn gn  vss_n 29f
Cwdp  drp vss   32f  $ drain bars, spine and tab
Cwdn  drn vss   32f
Cwdsp drp vss_p 80f  $ drain bars under the source plate
Cwdsn drn vss_n 80f
Cwgdp gp  drp   10f
Cwgdn gn  drn   10f
Cwbcp dp  vss   25f  $ Cc's bottom plate and its tab
Cwbcn dn  vss   25f
Cwbop drp vss   72f  $ Cout's four bottom plates
Cwbon drn vss   72f
Cwsp  vss_p vss 38f  $ source plate and strap to substrate
Cwsn  vss_n vss 38f
.ends rebanto_output
