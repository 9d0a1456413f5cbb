* one path of the amplifier, as tiles.logamp.circuit writes it
.subckt diffpair_n_w3p5_l1_f4_r1 d1 d2 g1 g2 s b
XA d1 g1 s b sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=0.49 pd=3.78 ps=3.78 m=4 mult=4
XB d2 g2 s b sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=0.49 pd=3.78 ps=3.78 m=4 mult=4
.ends diffpair_n_w3p5_l1_f4_r1
.subckt mirror_n_w3p5_l1_x4_r1 d0 d1 g s b
Xd0 d0 g s b sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=0.49 pd=3.78 ps=3.78 m=4 mult=4
Xd1 d1 g s b sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=0.49 pd=3.78 ps=3.78 m=4 mult=4
Xg g g s b sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=0.49 pd=3.78 ps=3.78 m=1 mult=1
.ends mirror_n_w3p5_l1_x4_r1
.subckt logamp vinp vinn voutp voutn ibias vdd vss
Xs1p1a a1n a1n vinp vinp ts1p1a vss diffpair_n_w3p5_l1_f4_r1
Xs1p1b a1p a1p vinn vinn ts1p1b vss diffpair_n_w3p5_l1_f4_r1
Xs2p1 p1n p1p a1p a1n ts2p1 vss diffpair_n_w3p5_l1_f4_r1
Xsum1 voutn voutp p1p p1n tail1 vss diffpair_n_w3p5_l1_f4_r1
Xbias1 ts1p1a ts1p1b nb vss vss mirror_n_w3p5_l1_x4_r1
Xcored nb ibias nb vss vss mirror_n_w3p5_l1_x4_r1
.ends logamp
