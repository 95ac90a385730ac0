* dac_adc10_array weight bench

* One copy of the array for each element, that element's port at vdd and every
* other port at 0, with VG held at mid-rail. A copy with all ports low gives the
* baseline, so each element's swing comes from two operating points.

* Copy base
Vg_base g_base 0 {vdd/2}
Xbase g_base 0 0 0 0 0 0 0 0 0 0 dac_adc10_array
* Copy el7
Vhi_el7 hi_el7 0 {vdd}
Vg_el7 g_el7 0 {vdd/2}
Xel7 g_el7 0 0 0 0 0 0 0 0 hi_el7 0 dac_adc10_array
* Copy el6
Vhi_el6 hi_el6 0 {vdd}
Vg_el6 g_el6 0 {vdd/2}
Xel6 g_el6 0 0 0 0 0 0 0 hi_el6 0 0 dac_adc10_array
* Copy leg5
Vhi_leg5 hi_leg5 0 {vdd}
Vg_leg5 g_leg5 0 {vdd/2}
Xleg5 g_leg5 0 0 0 0 0 hi_leg5 0 0 0 0 dac_adc10_array
* Copy leg4
Vhi_leg4 hi_leg4 0 {vdd}
Vg_leg4 g_leg4 0 {vdd/2}
Xleg4 g_leg4 0 0 0 0 hi_leg4 0 0 0 0 0 dac_adc10_array
* Copy leg3
Vhi_leg3 hi_leg3 0 {vdd}
Vg_leg3 g_leg3 0 {vdd/2}
Xleg3 g_leg3 0 0 0 hi_leg3 0 0 0 0 0 0 dac_adc10_array
* Copy leg2
Vhi_leg2 hi_leg2 0 {vdd}
Vg_leg2 g_leg2 0 {vdd/2}
Xleg2 g_leg2 0 0 hi_leg2 0 0 0 0 0 0 0 dac_adc10_array
* Copy leg1
Vhi_leg1 hi_leg1 0 {vdd}
Vg_leg1 g_leg1 0 {vdd/2}
Xleg1 g_leg1 0 hi_leg1 0 0 0 0 0 0 0 0 dac_adc10_array
* Copy leg0
Vhi_leg0 hi_leg0 0 {vdd}
Vg_leg0 g_leg0 0 {vdd/2}
Xleg0 g_leg0 hi_leg0 0 0 0 0 0 0 0 0 0 dac_adc10_array

.control
set num_threads=1
op

* Swing of each element into VG
let d_el7 = i(vg_el7) - i(vg_base)
let d_el6 = i(vg_el6) - i(vg_base)
let d_leg5 = i(vg_leg5) - i(vg_base)
let d_leg4 = i(vg_leg4) - i(vg_base)
let d_leg3 = i(vg_leg3) - i(vg_base)
let d_leg2 = i(vg_leg2) - i(vg_base)
let d_leg1 = i(vg_leg1) - i(vg_base)
let d_leg0 = i(vg_leg0) - i(vg_base)
let total = d_el7 + d_el6 + d_leg5 + d_leg4 + d_leg3 + d_leg2 + d_leg1 + d_leg0
let lsb = total / 191

* Weight error of each element in LSB
let e_el7 = abs(d_el7 / lsb - 64)
let e_el6 = abs(d_el6 / lsb - 64)
let e_leg5 = abs(d_leg5 / lsb - 32)
let e_leg4 = abs(d_leg4 / lsb - 16)
let e_leg3 = abs(d_leg3 / lsb - 8)
let e_leg2 = abs(d_leg2 / lsb - 4)
let e_leg1 = abs(d_leg1 / lsb - 2)
let e_leg0 = abs(d_leg0 / lsb - 1)
let worst = e_el7
let worst = max(worst, e_el6)
let worst = max(worst, e_leg5)
let worst = max(worst, e_leg4)
let worst = max(worst, e_leg3)
let worst = max(worst, e_leg2)
let worst = max(worst, e_leg1)
let worst = max(worst, e_leg0)

* Unit resistance from the 2 x 2 element EL7, high
let unit = (v(hi_el7) - v(g_el7)) / abs(i(vhi_el7))

let unit_kohm = unit / 1000
let lsb_na = abs(lsb) * 1e9
echo "weight_err_lsb = $&worst"
echo "unit_kohm = $&unit_kohm"
echo "lsb_na = $&lsb_na"
.endc
.end
