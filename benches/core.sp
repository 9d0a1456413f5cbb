core: DC transfer of the log amplifier in both polarities, after a supply ramp from zero
* the bandgap is a stand-in: the designed V_BG across a resistor of the load's unit, whose
* current is drawn from vdd twice (its own branch and the copy into ibias)

.param vin_step = {ln(vin_max / vin_min) / 40}

Xdut vinp vinn voutp voutn ibias vdd 0 logamp
Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* BANDGAP STAND-IN
Vbg vbg 0 dc {logamp_vbg} pwl(0 0 1u {logamp_vbg})
Vsense vbg vr 0
Xref vr 0 0 logamp_standin
Fout vdd ibias Vsense 1
Fown vdd 0 Vsense 1

* INPUT: u = +-1..+-41 steps log-spaced from vin_min to vin_max, 0 is zero input; z adds an
* input for the offset search
Vu u 0 0
Vz z 0 0
Bd vd 0 v = (v(u) > 0.5 ? 1 : (v(u) < -0.5 ? -1 : 0)) * {vin_min} * exp({vin_step} * (abs(v(u)) - 1)) + v(z)
Vcm cm 0 {logamp_vicm}
Ep vinp cm vd 0 0.5
En vinn cm vd 0 -0.5

.control
set wr_vecnames
set wr_singlescale

* SUPPLY RAMP FROM ZERO
* the post step fails conformity unless the core's resistor ends the ramp at its operating point
tran 20n 20u
meas tran ramp_end find v(xdut.rb) at=20u
meas tran ramp_low min v(xdut.rb) from=10u to=20u
set ramp_end = $&ramp_end
set ramp_low = $&ramp_low
op
let ramp_op = v(xdut.rb)
echo "ramp_end ramp_low ramp_op" > ramp.dat
echo "$ramp_end $ramp_low $&ramp_op" >> ramp.dat

* TRANSFER AND SUPPLY CURRENT
dc Vu -41 41 1
let vin = v(vd)
let vout = v(voutp) - v(voutn)
wrdata core.dat vin vout
let idd = -i(Vsup) * 1e3
meas dc idd_ma max idd

* OFFSET AT ZERO INPUT
* the post step prints vos_mv, the input-referred offset: minus the input at which the output
* crosses zero, with u at zero. Newton steps from zero input on the operating point and its
* small-signal gain (tf) stop once a step is under 0.1 uV, or after 20; each row of zero.dat
* is one step's input, output and gain
set zin = 0
set count = 0
set step = 1
echo "step vin vout gain" > zero.dat
while abs($step) > 1e-7 and $count < 20
  alter Vz dc = $zin
  op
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
