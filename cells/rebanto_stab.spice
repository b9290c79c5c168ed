* rebanto_stab: the stabilization networks, sized from K_T at the output devices' own ports (no neutralization,
* no cross-coupled capacitors). gp gn (output gates), drp drn (output drains), vdd_d (choke supply), vdd, vss.
.subckt rebanto_stab gp gn drp drn vdd_d vdd vss
* gate RC: a high-pass shunt loss. At 2.45 GHz, 0.2 pF (325 ohm) leaves the tank nearly unloaded; from 8 GHz
* up the gate sees ~50 ohm, where the device's own gate conductance is ~1.5 mS against |Y12 Y21| growing with
* frequency: without it K_T at the output device fell to 0.34 near 11 GHz (kt, tt, design notes 5). Two strips
* (50 ohm): with the 10 fF gate-to-drain allowance one strip (101 ohm) left K_T at 0.99 at 20 GHz, ff_cold, and
* the smaller R loads the band less (design notes 15)
XRgp1 gp gxp vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRgp2 gp gxp vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRgn1 gn gxn vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XRgn2 gn gxn vss sky130_fd_pr__res_high_po w=5.73 l=0.5           $ 101 ohm
XCgp gxp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF
XCgn gxn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF
* choke damping: Rch across each choke is the drain's own conductance (14 mS, against a 20 mS load) that
* outweighs the Cgd feedback from the inductive gate tank just below resonance (K_T needs 2 G_gate G_drain
* above w Cgd gm2, ~48 uS^2 at 2.45 GHz, more at ff_cold, where 101 ohm left mu_dm at 0.956); it also damps
* the choke's resonance with Cout. 73 ohm as two strips a side (the kit draws res_high_po no shorter than
* 0.5 um, S1); with the tank's own loss (rebanto_input XRtk) it holds mu_dm near 1.3 at ff_cold, and a lower
* Rch buys little more for its supply power at 3 dBm (design notes 15)
XRchp1 drp vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.3       $ 146 ohm
XRchp2 drp vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.3       $ 146 ohm
XRchn1 drn vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.3       $ 146 ohm
XRchn2 drn vdd_d vss sky130_fd_pr__res_high_po w=5.73 l=1.3       $ 146 ohm
* supply RC: about 17 ohm, near sqrt(1 nH / 9 pF), damps the supply line's resonance with Cs; five 30 um MIM
* units, 9.1 pF, bottom plates on vss
XRs1 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XRs2 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XRs3 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XRs4 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XRs5 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XRs6 vdd sx vss sky130_fd_pr__res_high_po w=5.73 l=0.5            $ 101 ohm
XCs1 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs2 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs3 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs4 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
XCs5 sx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.82 pF
.ends rebanto_stab
