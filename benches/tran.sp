tran: output steps of the log amplifier for an input step from vin_min to vin_max and back
* the bandgap is a stand-in: the designed V_BG across a resistor of the load's unit
* the input's DC value is vin_min, the level from which the transient starts

.param edge = 50p

Xdut vinp vinn voutp voutn ibias vdd 0 logamp
Vsup vdd 0 {vdd}
Cp voutp 0 {cload}
Cn voutn 0 {cload}

* BANDGAP STAND-IN
Vbg vbg 0 {logamp_vbg}
Vsense vbg vr 0
Xref vr 0 0 logamp_standin
Fout vdd ibias Vsense 1

* INPUT
Vd vd 0 pwl(0 {vin_min} 20n {vin_min} {20n + edge} {vin_max} 60n {vin_max} {60n + edge} {vin_min})
Vcm cm 0 {logamp_vicm}
Ep vinp cm vd 0 0.5
En vinn cm vd 0 -0.5

.control
* steps of up to 50 ps; the 50 ps input edges are breakpoints of the source, and the default
* 10 ps took four times as long for rise and fall times 0.3 % apart (SG13G2, tt)
tran 10p 100n 0 50p
let out = v(voutp) - v(voutn)

* SETTLED LEVELS BEFORE EACH STEP AND AT THE END
meas tran low find out at=20n
meas tran high find out at=60n
meas tran back find out at=100n

* 10 TO 90 PERCENT OF EACH STEP'S OWN SWING
let rise10 = low + 0.1 * (high - low)
let rise90 = low + 0.9 * (high - low)
let fall90 = back + 0.9 * (high - back)
let fall10 = back + 0.1 * (high - back)
meas tran rise_start when out = $&rise10 rise=1 from=20n
meas tran rise_end when out = $&rise90 rise=1 from=20n
meas tran fall_start when out = $&fall90 fall=1 from=60n
meas tran fall_end when out = $&fall10 fall=1 from=60n
let rise = (rise_end - rise_start) * 1e9
let fall = (fall_end - fall_start) * 1e9
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
.endc
.end
