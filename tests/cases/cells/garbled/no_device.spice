* mirror_p_w4_l1_x2_2_r1, extracted by Magic
.subckt mirror_p_w4_l1_x2_2_r1 d0 d1 g s b
Cw0 b s 4.12099e-15
Cw1 b untied_substrate 1.94703e-14
Cw2 d0 d1 1.29067e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_p_w4_l1_x2_2_r1
