Case 4 SG13G2 input half circuit at the low gate, ss -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40

* Low-side gate at full scale is vicm - vin_max/2 = 0.83 - 0.25 V.
vlow low 0 0.58
vdrain drain 0 0.88
iref 0 ref 50u
xref ref ref 0 0 sg13_lv_nmos w=10u l=1u

* SMALL INPUT DEVICE
xin1 drain low src1 0 sg13_lv_nmos w=10u l=0.5u
xtail1 src1 ref 0 0 sg13_lv_nmos w=10u l=1u

* OFFSET-SIZED INPUT DEVICE
xin2 drain low src2 0 sg13_lv_nmos w=50u l=1u
xtail2 src2 ref 0 0 sg13_lv_nmos w=10u l=1u

.control
set num_threads=1
op
let vgs1 = v(low) - v(src1)
let vgs2 = v(low) - v(src2)
let vdsat1 = @n.xtail1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xtail2.nsg13_lv_nmos[vdss]
let itail1 = @n.xtail1.nsg13_lv_nmos[ids]
let itail2 = @n.xtail2.nsg13_lv_nmos[ids]
let sum1 = vgs1 + vdsat1
let sum2 = vgs2 + vdsat2
print v(ref)
print vgs1 v(src1) vdsat1 sum1 itail1
print vgs2 v(src2) vdsat2 sum2 itail2
.endc
.end
