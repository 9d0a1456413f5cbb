parallel-summation law: four paths into hard limiters summed into one resistor
* Behavioural test fixture for tests/test_law_sweep.py, never part of a block. The test writes
* law.param beside this deck with a, il, gm, vmin and rsum from tiles/logamp/theory.py.
.include law.param

* path gains, equation (5), and the lowest-gain tail, equation (19)
.param gp1={gm} gp2={gm*(a-1)} gp3={gm*a*(a-1)} gp4={gm*a*a*(a-1)}
.param il1={il*a/(a-1)}

* INPUT
* The sweep runs in steps of A from vmin, so every breakpoint is a point of the sweep.
Vsteps steps 0 0
Bin in 0 v={vmin}*pow({a}, v(steps))

* PATHS INTO LIMITERS
B1 0 out i=min(max({gp1}*v(in), -{il1}), {il1})
B2 0 out i=min(max({gp2}*v(in), -{il}), {il})
B3 0 out i=min(max({gp3}*v(in), -{il}), {il})
B4 0 out i=min(max({gp4}*v(in), -{il}), {il})
Rsum out 0 {rsum}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vsteps -0.5 4.5 0.05
let vin = v(in)
let vout = v(out)
wrdata law.dat vin vout
.endc
.end
