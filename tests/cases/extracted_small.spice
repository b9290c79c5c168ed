* a small extracted netlist written for the tests of rebanto.extracted
.subckt core gp drp gn drn vss
X1 drp gp vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
Cw0 gp drp 6e-15
Cw1 drp gp 3.5f
Cw2 gn drn 2.5e-15
Cw3 gp vss 5.16e-14
.ends
