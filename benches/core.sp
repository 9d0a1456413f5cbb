core: DC transfer of the log amplifier in both polarities, after a supply ramp from zero
* the bandgap is a stand-in: the designed V_BG across a resistor of the load's unit, whose
* current is drawn from vdd twice (its own branch and the copy into ibias)

.param vin_step = {ln(vin_max / vin_min) / 40}
.param ramp_time = 20u
.param fall_time = 0.5u
.param lead_time = 1u
.param level_time = 80n
.param edge_time = 5n
.param stair_start = {ramp_time + lead_time}
.csparam ramp_end_time = {ramp_time}
.csparam stop_time = {stair_start + 83 * level_time}

Xdut vinp vinn voutp voutn ibias vdd 0 logamp
Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* BANDGAP STAND-IN
Vbg vbg 0 dc {logamp_vbg} pwl(0 0 1u {logamp_vbg})
Vsense vbg vr 0
Xref vr 0 0 logamp_standin
Fout vdd ibias Vsense 1
Fown vdd 0 Vsense 1

* INPUT
* u selects the input: +-1..+-41 are log-spaced from vin_min to vin_max, 0 is zero input, and z
* adds an input for the offset search. u holds 0 through the supply ramp and at every operating
* point, falls to -41 over fall_time and holds there to the end of lead_time, then climbs one
* level every level_time to +41.
Bu u 0 v = time < ramp_time ? 0 : (time < stair_start ? -41 * min(1, (time - ramp_time) / fall_time) :
+ max(-41, floor((time - stair_start) / level_time) - 42
+ + min(1, (time - stair_start - level_time * floor((time - stair_start) / level_time)) / edge_time)))
* a B source sets no time points of its own, so Vmark's corners put one at the start and the
* middle of every level
Vmark mark 0 pwl(0 0 {level_time / 2} 1 {level_time} 0) td={stair_start} r=0
Vz z 0 0
Bd vd 0 v = (v(u) > 0.5 ? 1 : (v(u) < -0.5 ? -1 : 0)) * {vin_min} * exp({vin_step} * (abs(v(u)) - 1)) + v(z)
Vcm cm 0 {logamp_vicm}
Ep vinp cm vd 0 0.5
En vinn cm vd 0 -0.5

.control
set wr_vecnames
set wr_singlescale

* SUPPLY RAMP FROM ZERO, THEN THE TRANSFER
* Under the kit's compatibility mode a dc sweep solves every point from scratch, so the transfer
* is a staircase in the same transient, each level starting from the last one's solution. The
* post step reads each level at its end, fails a level that still moves, and fails conformity
* unless the core's resistor ends the ramp at its operating point. First-order Gear (backward
* Euler), because the trapezoidal rule rings on the supply ramp and stops the run at some SG13G2
* crossings, and second-order Gear collapses its step on a first-stage node at about 0.5 V of
* supply at cold crossings of nearby SG13G2 sizings. Every figure is read where the circuit has
* settled, which the first-order rule reaches as well.
option method=gear maxord=1

* KLU solves the matrix of an extracted netlist faster than ngspice's own sparse solver. On
* SG13G2's amplifier built from its extracted cells a run took 31 s against 40 s, the two side by
* side on one machine, and over the corners of both kits' configurations the schematics' figures
* moved by at most 0.0001 dB of conformity, 0.0001 of slope ratio and 0.0001 mA.
option klu
tran 20n $&stop_time 0 100n
meas tran ramp_end find v(xdut.rb) at=$&ramp_end_time
meas tran ramp_low min v(xdut.rb) from={$&ramp_end_time / 2} to=$&ramp_end_time
set ramp_end = $&ramp_end
set ramp_low = $&ramp_low
let vin = v(vd)
let vout = v(voutp) - v(voutn)
let idd = -i(Vsup) * 1e3
let level = v(u)
wrdata stair.dat level vin vout idd
* the operating point at zero input is also the offset search's first step. Where the first
* Newton solve fails it uses source stepping, because dynamic gmin stepping took 1,409
* iterations an operating point on SG13G2's per-finger copy against 158
option gminsteps=0
op
let ramp_op = v(xdut.rb)
echo "ramp_end ramp_low ramp_op" > ramp.dat
echo "$ramp_end $ramp_low $&ramp_op" >> ramp.dat

* OFFSET AT ZERO INPUT
* the post step prints vos_mv, the input-referred offset: minus the input at which the output
* crosses zero, with u at zero. Newton steps from zero input on the operating point and its
* small-signal gain (tf) stop once a step is under 0.1 uV, or after 20; each row of zero.dat
* is one step's input, output and gain. The search's last steps are smaller than an operating
* point's own error at the default reltol, where one SG13G2 sample swung between two inputs
* 0.14 uV apart for all 20 steps, so its operating points are solved to reltol 1e-6
option reltol=1e-6
set zin = 0
set count = 0
set step = 1
echo "step vin vout gain" > zero.dat
while abs($step) > 1e-7 and $count < 20
  alter Vz dc = $zin
  if $count > 0
    op
  end
  let vo = v(voutp) - v(voutn)
  let vi = v(vd)
  set vo = $&vo
  set vi = $&vi
  tf v(voutp, voutn) Vz
  let gain = transfer_function
  echo "$count $vi $vo $&gain" >> zero.dat
  let newstep = $vo / gain
  let next = $zin - $vo / gain
  set step = $&newstep
  set zin = $&next
  let counted = $count + 1
  set count = $&counted
end
.endc
.end
