* rebanto_input: input stage. 2 x 50 ohm termination with a MIM-decoupled centre tap, AC-coupled gates biased
* from vb_in, source-degenerated NMOS pair with NMOS cascodes and NMOS tail sources, and the tank's own supply.
* inp inn (RF in), dp dn (cascode drains, to the off-core tank), vdd, vdd_t (tank return), vss,
* vb_tail vb_casc vb_in (from rebanto_bias); g1p c1p (gate and drain of the p-side input device, K_T probe only).
.subckt rebanto_input inp inn dp dn vdd vdd_t vss vb_tail vb_casc vb_in g1p c1p
* termination (R5): each half 50 ohm as two wide strips, the centre at AC ground through 10 pF,
* so the differential mode sees 100 ohm and the common mode 25 ohm
XRtp1 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRtp2 inp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRtn1 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRtn2 inn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XCct1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF; five units, 9.1 pF: 7 ohm at 2.45 GHz
XCct2 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct3 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct4 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCct5 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
* input coupling and gate bias: one 30 um MIM unit, 1.82 pF, against 5.4 kohm puts the corner at 16 MHz;
* 5.4 kohm is 1 % of the termination's conductance. Bottom plate on the input, which the termination holds low
XCip g1p inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ 1.82 pF
XCin g1n inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ 1.82 pF
XRip vb_in g1p vss sky130_fd_pr__res_high_po w=0.35 l=4.5         $ 5.4 kohm
XRin vb_in g1n vss sky130_fd_pr__res_high_po w=0.35 l=4.5         $ 5.4 kohm
XCvbi vb_in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ 0.5 pF: holds the bias node quiet
* input pair: 40 fingers at 50 uA each (2 mA per side): at this lower density gm/Id is higher, which brings back
* the gain that the tank's loss resistor XRtk takes, without more current (design notes 15); at ss_hot, the
* least gain, gm Vid,pk stays within about 0.4 of the tail at 3 dBm out (R8; comp prints the interstage alone).
* Stage 1 carries the gain margin: it barely moves Mu or K_T, which the output stage sets
XM1 c1p g1p s1p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XM2 c1n g1n s1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
* source degeneration between the sources: 12.6 ohm in each half circuit, four strips at the kit's least length
* (0.5 um, S1); no DC flows in it
XRdg1 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.5          $ 101 ohm
XRdg2 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.5          $ 101 ohm
XRdg3 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.5          $ 101 ohm
XRdg4 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=0.5          $ 101 ohm
* tail sources: 20 x the bias diode (8 um / 0.5 um at 100 uA: Vov near 0.12 V, so 0.3 V of Vds keeps them
* saturated): 2 mA a side, one per side, so the common mode sees a high impedance and the degeneration
* carries no DC
XM5 s1p vb_tail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8
XM6 s1n vb_tail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8
XCvbt vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16            $ 0.5 pF
* cascodes: 24 fingers at 83 uA, gate at AC ground, isolate the tank from the pair's Cgd; narrower than the pair,
* so that their drain capacitance on the tank stays small
XM3 dp vb_casc c1p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XM4 dn vb_casc c1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XCvbc vb_casc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.82 pF: cascode gates at AC ground
* the tank's own loss (V2): 3.95 kohm across dp-dn loads the differential mode alone, about 2 kohm a side; the
* gate conductance it adds shrinks the in-band negative drain conductance (w Cgd gm2 / 2 G_gate) that set mu_dm
* at ff_cold (1.004 with the layout allowances and without it, 1.31 with it); it costs 3 dB of stage-1 gain,
* which the wider pair returns
XRtk dp dn vss sky130_fd_pr__res_high_po w=0.35 l=3.0             $ 3.95 kohm
* tank supply (R6): its own node vtf, 20 ohm (five strips) from vdd and 9.1 pF (five 30 um MIM units), so output
* common-mode current on vdd does not close a loop through the tank. The two tank inductors return together
* to vdd_t, 34 ohm above vtf: differential current cancels there, so only the common mode sees it; it damps
* the common-mode gate, which the 0.15 nH shared ground return otherwise drives negative near 2.6 GHz
XRt1 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRt2 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRt3 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRt4 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRt5 vdd vtf vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XCt1 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt2 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt3 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt4 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XCt5 vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.82 pF
XRc1 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.5         $ 101 ohm
XRc2 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.5         $ 101 ohm
XRc3 vtf vdd_t vss sky130_fd_pr__res_high_po w=5.73 l=0.5         $ 101 ohm
* estimated wire loads (not devices; names start with Cw): tank and gate routing, 30 um each; the input MIMs'
* bottom plates on the ports (about 18 fF a 30 um unit, S5)
Cwdp dp vss 6f
Cwdn dn vss 6f
Cwgp g1p vss 5f
Cwgn g1n vss 5f
Cwbip inp vss 18f
Cwbin inn vss 18f
.ends rebanto_input
