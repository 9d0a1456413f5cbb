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

* INPUT: u = +-1..+-41 steps log-spaced from vin_min to vin_max, 0 is zero input; z adds the
* offset sweep's input over +-50 mV, w = -20..20 steps of x = w/20 spaced as 0.05*x + 0.95*x^3,
* dense about zero and never under 0.12 mV, which the solver's 1 uV voltage tolerance resolves
.param zero_span = 50m
Vu u 0 0
Vw w 0 0
Bz z 0 v = {zero_span} * (0.05 * v(w) / 20 + 0.95 * (v(w) / 20) * (v(w) / 20) * (v(w) / 20))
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
* crosses zero, with u at zero; the steps are 0.49 mV at 1 mV from zero, 1.13 mV at 3 mV and
* 3.9 mV at 20 mV
dc Vw -20 20 1
let vin = v(vd)
let vout = v(voutp) - v(voutn)
wrdata zero.dat vin vout
.endc
.end
