ac: small-signal response of the log amplifier at DC input levels over the design's breakpoints
* the bandgap is a stand-in: the designed V_BG across a resistor of the load's unit

.csparam vmin = {vin_min}
.csparam vmax = {vin_max}
.csparam brk0 = {logamp_break0}
.csparam brk1 = {logamp_break1}
.csparam brk2 = {logamp_break2}
.csparam brk3 = {logamp_break3}
.csparam brk4 = {logamp_break4}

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
Vcm cm 0 dc {logamp_vicm} ac 0
Ep vinp cm vd 0 0.5
En vinn cm vd 0 -0.5

.control
set wr_vecnames
set wr_singlescale

* LEVELS: zero, vin_min, every breakpoint inside the range, vin_max, and the geometric
* midpoints between neighbours
compose breaks values $&brk0 $&brk1 $&brk2 $&brk3 $&brk4
let ends = vector(length(breaks) + 2)
let ends[0] = vmin
let count = 1
let index = 0
while index < length(breaks)
  if breaks[index] > vmin and breaks[index] < vmax
    let ends[count] = breaks[index]
    let count = count + 1
  end
  let index = index + 1
end
let ends[count] = vmax
let count = count + 1
let levels = vector(2 * count)
let levels[0] = 0
let total = 1
let index = 0
while index < count
  if index > 0
    let levels[total] = sqrt(ends[index - 1] * ends[index])
    let total = total + 1
  end
  let levels[total] = ends[index]
  let total = total + 1
  let index = index + 1
end

* COMMON-MODE RUN AT ZERO INPUT
* each summing tail follows its balanced pair's gates by g_m/(g_m + g_mb), the limit that the
* tail's share of a differential signal reaches once the pair is switched
alter vd acmag = 0
alter vcm acmag = 1
ac lin 1 1k 1k
set columns = ""
foreach path 1 2 3 4
  let c{$path} = real(v(xdut.p{$path}p) + v(xdut.p{$path}n)) / 2
  let t{$path} = real(v(xdut.tail{$path}))
  set columns = "$columns c{$path} t{$path}"
end
wrdata cm.dat $columns
alter vcm acmag = 0
alter vd acmag = 1

* ONE AC RUN A LEVEL
* the loop's own vectors live in the const plot, which every analysis plot sees
setplot const
let index = 0
while index < total
  setplot const
  let value = levels[index]
  alter vd dc = $&value
  ac dec 10 1k 2G
  let level = value + 0 * real(v(voutp))
  let out_re = real(v(voutp) - v(voutn))
  let out_im = imag(v(voutp) - v(voutn))
  set columns = "level out_re out_im"
  foreach path 1 2 3 4
    let p{$path}_re = real(v(xdut.p{$path}p) - v(xdut.p{$path}n))
    let p{$path}_im = imag(v(xdut.p{$path}p) - v(xdut.p{$path}n))
    let c{$path}_re = real(v(xdut.p{$path}p) + v(xdut.p{$path}n)) / 2
    let t{$path}_re = real(v(xdut.tail{$path}))
    set columns = "$columns p{$path}_re p{$path}_im c{$path}_re t{$path}_re"
  end
  set number = "$&index"
  wrdata ac_{$number}.dat $columns
  setplot const
  let index = index + 1
end
echo "$&total" > ac_levels.dat
.endc
.end
