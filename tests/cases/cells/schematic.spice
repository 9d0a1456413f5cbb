* two cells and the top, as tiles.logamp.circuit writes the amplifier
.subckt diffpair_n_w1_l1_f4_r1 d1 d2 g1 g2 s b
XA d1 g1 s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.14 as=0.14 pd=1.28 ps=1.28 m=4 mult=4
XB d2 g2 s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.14 as=0.14 pd=1.28 ps=1.28 m=4 mult=4
XD1 d1 s s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.14 as=0.21 pd=1.28 ps=1.92 m=2 mult=2
XD2 d2 s s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.14 as=0.21 pd=1.28 ps=1.92 m=2 mult=2
.ends diffpair_n_w1_l1_f4_r1
.subckt mirror_p_w4_l1_x2_2_r1 d0 d1 g s b
Xd0 d0 g s b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 m=4 mult=4
Xd1 d1 g s b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 m=4 mult=4
XDS s s s b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.84 as=0 pd=6.42 ps=0 m=2 mult=2
.ends mirror_p_w4_l1_x2_2_r1
.subckt logamp vinp vinn voutp voutn ibias vdd vss
Xs1 voutn voutp vinp vinn ibias vss diffpair_n_w1_l1_f4_r1
Xca vss vss voutp voutn vss vss diffpair_n_w1_l1_f4_r1
Xload voutn voutp nb vdd vdd mirror_p_w4_l1_x2_2_r1
.ends logamp
