* four fingers a device and a dummy beside each drain, one line for each device as the netlister writes them
.subckt pair d1 d2 g1 g2 s b
XA d1 g1 s b nfet w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4 mult=4
XB d2 g2 s b nfet w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4 mult=4
XD1 d1 s s b nfet w=2 l=0.5 ad=0.28 as=0.42 pd=2.28 ps=3.42 m=2 mult=2
XD2 d2 s s b nfet w=2 l=0.5 ad=0.28 as=0.42 pd=2.28 ps=3.42 m=2 mult=2
.ends pair
