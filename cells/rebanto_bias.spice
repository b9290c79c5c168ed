* rebanto_bias: replica bias of the output stage, and the input stage's bias voltages, from the 100 uA iref.
* iref, vgo (driver out) and vg (replica gate; one net in the system), vb_tail vb_casc vb_in (to the input stage),
* vdd, vdd_d (the output drains' DC level), vss.
.subckt rebanto_bias iref vgo vg vb_tail vb_casc vb_in vdd vdd_d vss
* REFERENCE: iref's diode is the input stage's tail finger, so vb_tail copies it; a PMOS mirror turns it around
XMt   iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 of the tail's fingers (2 um / 0.5 um) at iref, Vov near 0.12 V: the tails (80 fingers) copy it 1:20
XRf   iref vb_tail vss sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kohm, no DC: with the tail gates and the input stage's MIM it keeps tail kickback off iref
XMna  pg iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 of XMt's 4 fingers: about 46 uA (Vds 0.7 V, not XMt's) into the PMOS reference
XRpd  pd pg vss sky130_fd_pr__res_high_po w=0.35 l=11.9 $ 12.8 kohm: 0.6 V under XMpr's drain brings its Vsd (~0.5 V) near the feed's vdd - vdd_d (0.35 V)
XMpr  pd pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 unit fingers (4 um / 0.5 um) at ~6 uA: low density, Vdsat near 0.1 V for the feed's 0.35 V
* REPLICA LOOP: XMr is the output's unit finger; XMs holds its drain at vdd_d and hands the feed's excess to vgo
XMpf  x pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=92 nf=23 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 23 unit fingers, ~138 uA: 125 uA replica + XMs's share
XMr   x vg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 of the output's 2 um / 0.15 um fingers: N = 128 / 4 = 32, 125 uA for 4 mA a side
XMs   vgo gs x x sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ common gate: x = gs + its Vsg = vdd_d (R9); well on its source, as XMref's
XMref gs gs vdd_d vdd_d sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ XMs's twin at its current: gs = vdd_d - Vsg; L 0.5 keeps the two Vsg equal at unequal Vsd
* START-UP: vdd_d sits 0.35 V under vdd only once the outputs draw current; at zero Iq it is at vdd. A second
* common gate, referred to vdd - 0.17 V, takes over x whenever that is lower.
XRh   vdd sh vss sky130_fd_pr__res_high_po w=0.35 l=13.5 $ 14.4 kohm x 12 uA = 0.17 V (0.12 V at ss, -40 C, res low), under the drain feed's least idle drop, 0.25 V
XMref2 gs2 gs2 sh sh sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ XMref's twin on vdd - 0.17 V
XMng2 gs2 lo vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA through XMref2
XMs2  vgo gs2 x x sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ beside XMs: x = min(vdd_d, vdd - 0.17 V); at idle its gate is >= 0.13 V above XMs's
XMpl  lo pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 unit fingers: 12 uA into XMlo
XMlo  lo lo vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-density diode (Vov ~0.1 V): its sinks still work at gs = 0.25 V (ss, 1.62 V, -40 C)
XMng  gs lo vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA through XMref
XMnq  vgo lo vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA: XMs's current at balance, so the replica takes the rest of the feed
XCd   vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, one 30 um unit: the loop's dominant pole against XMr's gm; also returns RF that leaks through the gate resistors
* INPUT-STAGE BIAS: a piece of input finger at the pair's density over 0.3 V of tail headroom; vb_casc ~0.4 V higher
XMb1  vb_in pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 unit fingers: 17 uA straight into the input finger (with XMb2's 44 uA, its 62.5 uA)
XMb2  vb_casc pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 unit fingers, 44 uA through XRc; short of headroom at 1.62 V it gives less, so vb_casc stays >= 0.12 V under vdd
XRc   vb_casc vb_in vss sky130_fd_pr__res_high_po w=0.35 l=8.09 $ 9 kohm x 44 uA = 0.39 V above vb_in at 1.8 V
XMin  vb_in vb_in ns vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1.25 input-pair fingers at 62.5 uA: the pair's 50 uA per 2 um finger, so vb_in tracks its Vgs
XRt   ns vss vss sky130_fd_pr__res_high_po w=1.41 l=19.64 $ 4.8 kohm x 62.5 uA = 0.3 V: the tail's headroom, and the pair's source level for its body effect
XMpc  vdd vdd vb_casc vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up: pre-charges vb_casc to vdd - Vth; off at idle (Vgs <= 0.38 V)
XMpi  vdd vdd vb_in vss sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up: pre-charges vb_in; long L keeps its idle leak under 1 uA at 1.98 V, 85 C
* ESTIMATED WIRE LOADS (names start with Cw; the LVS netlist leaves them out): short local routing
Cwx   x vss 20f $ feed, replica and common-gate drains, plus XMs/XMs2's n-well (on x) to substrate
Cwvgo vgo vss 4f
Cwvg  vg vss 6f
Cwgs  gs vss 4f
Cwgs2 gs2 vss 4f
Cwsh  sh vss 2f
Cwpg  pg vss 8f $ gate bus across 50 PMOS fingers
Cwpd  pd vss 2f
Cwlo  lo vss 3f
Cwir  iref vss 4f
Cwvbt vb_tail vss 4f
Cwvbi vb_in vss 4f
Cwvbc vb_casc vss 4f
Cwns  ns vss 2f
.ends rebanto_bias
