* pair, extracted finger by finger with its wires
.subckt pair d1 d2 g1 g2 s b
X0 d1__label3xt0 g1__label0xt0 s__label5xt0 b__label2xt0 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 s__label5xt1 g1__label0xt1 d1__label3xt1 b__label2xt1 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X2 d1__label3xt2 g1__label0xt2 s__label5xt2 b__label2xt2 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X3 s__label5xt3 g1__label0xt3 d1__label3xt3 b__label2xt3 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 d2__label4xt0 g2__label1xt0 s__label5xt4 b__label2xt4 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X5 s__label5xt5 g2__label1xt1 d2__label4xt1 b__label2xt5 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X6 d2__label4xt2 g2__label1xt2 s__label5xt6 b__label2xt6 nfet ad=0.28 pd=2.28 as=0.28 w=2 l=0.5
X7 s__label5xt7 g2__label1xt3 d2__label4xt3 b__label2xt7 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X8 d1__label3xt4 s__label5xt8 s__label5xt9 b__label2xt8 nfet ad=0.28 pd=2.28 as=0.56 ps=4.56 w=2 l=0.5
X9 s__label5xt10 s__label5xt11 d1__label3xt5 b__label2xt9 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X10 d2__label4xt4 s__label5xt12 s__label5xt13 b__label2xt10 nfet ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X11 s__label5xt14 s__label5xt15 d2__label4xt5 b__label2xt11 nfet ad=0.56 pd=4.56 as=0.28 ps=2.28 w=2 l=0.5
Rw0 d1 d1__label3xt0 8.4
Rw1 s s__label5xt0 0.39
Cw0 b d1__label3xt0 1.0e-16
Cw1 d1__label3xt0 s__label5xt0 5.4e-16
.ends pair
