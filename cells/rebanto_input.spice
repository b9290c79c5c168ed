* rebanto_input: input stage. 2 x 50 ohm termination, AC-coupled degenerated NMOS pair with cascodes and tails,
* the tank's loss and its own supply. inp inn (RF in), dp dn (to the off-core tank), vdd, vdd_t (tank return), vss,
* vb_tail vb_casc vb_in (from rebanto_bias), g1p c1p (p-side input gate and drain, K_T probe only).
.subckt rebanto_input inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p
* TERMINATION (R5): two strips a half (50.4 ohm), centre tap ct to vss through five 30 um MIM units (9.1 pF,
* 7 ohm at 2.45 GHz): 100 ohm differential, 25 ohm common mode. Strips at l = 0.51: the kit's generator draws
* 0.5 um strips that Magic's P+poly.1a rejects (design notes 17)
XRtp1 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm (tt, 27 C)
XRtp2 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRtn1 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRtn2 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XCct1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF; five units: 9.1 pF, 7 ohm at 2.45 GHz
XCct2 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct3 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct4 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct5 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* INPUT COUPLING AND GATE BIAS: 1.82 pF against 5.33 kohm, corner at 16 MHz; 5.33 kohm is 1 % of the
* termination's conductance. Bottom plate on the input, which the termination holds low
XCip g1p inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ 1.82 pF
XCin g1n inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ 1.82 pF
XRip vb_in g1p vss sky130_fd_pr__res_high_po w=0.35 l=4.5         $ 5.33 kohm
XRin vb_in g1n vss sky130_fd_pr__res_high_po w=0.35 l=4.5         $ 5.33 kohm
XCvbi vb_in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ 0.5 pF: holds the bias node quiet
* INPUT PAIR: 40 fingers at 50 uA (2 mA a side); the low density raises gm/Id, which returns the gain that
* the tank's loss takes. Stage 1 carries the gain margin: it barely moves Mu or K_T, which the output stage sets
XM1 c1p g1p s1p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ 40 fingers: more gm for the same 2 mA
XM2 c1n g1n s1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
* DEGENERATION between the sources (R8): four strips, 25.2 ohm, 12.6 ohm a half circuit; no DC flows in it
XRdg1 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 100.7 ohm
XRdg2 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 100.7 ohm
XRdg3 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 100.7 ohm
XRdg4 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 100.7 ohm
* TAILS: 20 x the bias diode (8 um / 0.5 um, Vov near 0.12 V, so 0.3 V of Vds keeps them saturated), one a
* side: the common mode sees a high impedance and the degeneration carries no DC
XM5 s1p vb_tail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 20 x the diode: 2 mA
XM6 s1n vb_tail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8
XCvbt vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16            $ 0.5 pF
* CASCODES: 24 fingers at 83 uA, gates at AC ground, isolate the tank from the pair's Cgd; narrower than the
* pair, so that their drain capacitance on the tank stays small
XM3 dp vb_casc c1p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ 24 fingers: little drain C on the tank
XM4 dn vb_casc c1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XCvbc vb_casc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.82 pF: cascode gates at AC ground
* TANK LOSS (V2): across dp-dn it loads the differential mode alone, about 2.9 kohm a side; its conductance at
* the output gate shrinks the in-band negative drain conductance w Cgd gm2 / 2 G_gate that sets mu_dm at ff_cold
* (raised from 3.87 kohm once the drawn sources' degeneration held the drain, design notes 29)
XRtk dp dn vss sky130_fd_pr__res_high_po w=0.35 l=4.5             $ 5.8 kohm: mu_dm at ff_cold against stage-1 gain
* TANK SUPPLY (R6): its own node vtf, five strips (20.1 ohm) from vdd and five MIM units (9.1 pF), so output
* common-mode current on vdd closes no loop through the tank. The tank inductors return together to vdd_t,
* three strips (33.6 ohm) above vtf: differential current cancels there, so only the common mode is damped
XRt1 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRt2 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRt3 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRt4 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XRt5 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.51          $ 100.7 ohm
XCt1 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt2 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt3 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt4 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt5 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XRc1 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.51        $ 100.7 ohm
XRc2 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.51        $ 100.7 ohm
XRc3 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.51        $ 100.7 ohm
* ESTIMATED WIRE LOADS (not devices; names start with Cw): tank and gate routing, 30 um each; the input MIMs'
* bottom plates on the ports (about 18 fF a 30 um unit, S5)
Cwdp dp vss 6f
Cwdn dn vss 6f
Cwgp g1p vss 5f
Cwgn g1n vss 5f
Cwbip inp vss 18f
Cwbin inn vss 18f
.ends rebanto_input
