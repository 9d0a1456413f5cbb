Gate coupling of the neutralised summing pair, tt 1.8 V 27 C
.lib sky130.lib.spice tt
.temp 27
.include cell.spice

* the summing pair at its zero-input point, tail node held by a large capacitor
X1 d1 d2 g1 g2 s 0 pair
Vd1 d1 0 dc 1.34 ac 0
Vd2 d2 0 dc 1.34 ac 0
Vg1 g1 0 dc 1.36
Vg2 g2 0 dc 1.36
Is s 0 dc 100u
Cs s 0 1

.control
* charge on g1 from each drain at 100 MHz, which returns through Vg1
alter vd1 acmag = 1
ac lin 1 100meg 100meg
let own = imag(i(vg1)) / (2 * pi * 1e8) * 1e15
echo "c_g1_d1_ff = $&own"
alter vd1 acmag = 0
alter vd2 acmag = 1
ac lin 1 100meg 100meg
let far = imag(i(vg1)) / (2 * pi * 1e8) * 1e15
echo "c_g1_d2_ff = $&far"
.endc
.end
