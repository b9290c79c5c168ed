* rebanto_stab: the stabilization networks, sized from K_T at the output devices' own ports (no neutralization,
* no cross-coupled capacitors). gp gn (gates), drp drn (drains), vdd_d (choke supply), vdd, vss, vss_p vss_n.
.subckt rebanto_stab gp gn drp drn vdd_d vdd vss vss_p vss_n
* GATE RC: a high-pass shunt loss, returned to the device's own sources. At 2.45 GHz 0.2 pF (325 ohm) leaves the
* tank nearly unloaded; from 8 GHz up the gate sees ~50 ohm, which holds K_T above 1 where |Y12 Y21| grows
* (0.34 near 11 GHz without it, design notes 5; one strip left 0.99 at 20 GHz, ff_cold, design notes 15)
XRgp1 gp gxp vss sky130_fd_pr__res_high_po w=5.73 l=0.51           $ 101 ohm
XRgp2 gp gxp vss sky130_fd_pr__res_high_po w=5.73 l=0.51           $ 101 ohm
XRgn1 gn gxn vss sky130_fd_pr__res_high_po w=5.73 l=0.51           $ 101 ohm
XRgn2 gn gxn vss sky130_fd_pr__res_high_po w=5.73 l=0.51           $ 101 ohm
XCgp gxp vss_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF
XCgn gxn vss_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF
* CHOKE DAMPING: Rch across each choke is the drain's own conductance, above the Cgd feedback from the
* inductive gate tank just below resonance (K_T needs 2 G_gate G_drain above w Cgd gm2), and damps the choke's
* resonance with Cout; 112 ohm a side, as two strips (design notes 25: the drawn source path's degeneration
* lets it rise from 73 ohm)
XRchp1 drp vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=2.0       $ 224 ohm
XRchp2 drp vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=2.0       $ 224 ohm
XRchn1 drn vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=2.0       $ 224 ohm
XRchn2 drn vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=2.0       $ 224 ohm
* SUPPLY RC: about 17 ohm, near sqrt(1 nH / 9 pF), damps the supply line's resonance with Cs; bottom plates on vss
XRs1 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XRs2 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XRs3 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XRs4 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XRs5 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XRs6 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.51            $ 101 ohm
XCs1 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs2 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs3 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs4 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs5 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
.ends rebanto_stab
