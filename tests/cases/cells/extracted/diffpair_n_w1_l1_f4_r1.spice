* diffpair_n_w1_l1_f4_r1, extracted by Magic
.subckt diffpair_n_w1_l1_f4_r1 d1 d2 g1 g2 s b
X0 s s d1 b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1
X1 s g2 d2 b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1
X2 d1 g1 s b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1
Cw0 b d1 6.9446e-16
Cw1 d1 d2 1.58772e-15
Cw2 g1 g2 2.35668e-15
.ends diffpair_n_w1_l1_f4_r1
