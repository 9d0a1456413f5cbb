* mirror_p_w4_l1_x2_2_r1, extracted by Magic
.subckt mirror_p_w4_l1_x2_2_r1 d0 d1 g s b
X0 s g d1 b sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X1 s g d0 b sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X2 d0 g s b sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X3 s s s b sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0 ps=0 w=4 l=1
Cw0 b s 4.12099e-15
Cw1 b untied_substrate 1.94703e-14
Cw2 d0 d1 1.29067e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
