Case 1 plain and degenerated nfet_01v8 pairs, ss 1.62 V -40 C
.lib sky130.lib.spice ss
.temp -40

vdd vdd 0 1.62
vcm cm 0 1.2
vd vdn 0 0
ep inp cm vdn 0 0.5
en inn cm vdn 0 -0.5

* PLAIN PAIR
r1n vdd o1n 4k
r1p vdd o1p 4k
xm1 o1n inp t1 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xm2 o1p inn t1 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
i1 t1 0 100u

* DEGENERATED PAIRS
* Split tails with one resistor between the sources behave as 10 k and 20 k
* per side to a shared tail, without dropping the sources below ground.
r2n vdd o2n 4k
r2p vdd o2p 4k
xm3 o2n inp s3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xm4 o2p inn s4 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
r2s s3 s4 20k
i3 s3 0 50u
i4 s4 0 50u

r3n vdd o3n 4k
r3p vdd o3p 4k
xm5 o3n inp s5 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xm6 o3p inn s6 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
r3s s5 s6 40k
i5 s5 0 50u
i6 s6 0 50u

.control
set num_threads=1
op
let gm_id = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xm1.msky130_fd_pr__nfet_01v8[id]
echo "gm/Id at balance: $&gm_id"

dc vd 0.001 0.9 0.001
let vd = v(vdn)
let plain = v(o1p) - v(o1n)
let deg10k = v(o2p) - v(o2n)
let deg20k = v(o3p) - v(o3n)
let err_deg10k = 1 - deg10k / (vd * deg10k[0] / vd[0])
let err_deg20k = 1 - deg20k / (vd * deg20k[0] / vd[0])

meas dc plain_90pct when plain=0.36
meas dc plain_99pct when plain=0.396
meas dc plain_at_240mv find plain at=0.24
meas dc plain_at_900mv find plain at=0.9
meas dc deg10k_lin1pct when err_deg10k=0.01
meas dc deg10k_err_at_900mv find err_deg10k at=0.9
meas dc deg20k_err_at_900mv find err_deg20k at=0.9
let gain_plain = plain[0] / vd[0]
let gain_deg10k = deg10k[0] / vd[0]
let gain_deg20k = deg20k[0] / vd[0]
print gain_plain gain_deg10k gain_deg20k
.endc
.end
