noise: input-referred noise density of the log amplifier at zero input
* the bandgap is a stand-in: the designed V_BG across a resistor of the load's unit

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
Vd vd 0 dc 0 ac 1
Vcm cm 0 {logamp_vicm}
Ep vinp cm vd 0 0.5
En vinn cm vd 0 -0.5

.control
noise v(voutp, voutn) Vd lin 1 10meg 10meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv_rthz = $&vn_nv"
.endc
.end
