* dac_adc10_array weight bench

* One copy of the array, with VG held at mid-rail and every other port but VSS
* on its own drive, low until its parameter is set to 1. The kit draws the
* mismatch of each resistor instance, so the baseline and every element's swing
* must be taken from this one copy, one operating point after another.

.param d_leg0=0 d_leg1=0 d_leg2=0 d_leg3=0 d_leg4=0 d_leg5=0 d_el6=0 d_el7=0
Vg vg 0 {vdd/2}
Vleg0 leg0 0 {d_leg0*vdd}
Vleg1 leg1 0 {d_leg1*vdd}
Vleg2 leg2 0 {d_leg2*vdd}
Vleg3 leg3 0 {d_leg3*vdd}
Vleg4 leg4 0 {d_leg4*vdd}
Vleg5 leg5 0 {d_leg5*vdd}
Vterm term 0 0
Vel6 el6 0 {d_el6*vdd}
Vel7 el7 0 {d_el7*vdd}
Xarray vg leg0 leg1 leg2 leg3 leg4 leg5 term el6 el7 0 dac_adc10_array

.control
set num_threads=1

* Baseline, every drive low
op
set plot_base = $curplot

* Each element high alone
* Every op makes a new plot, so its name is kept for the arithmetic below. The
* run keeps its mismatch draw across alterparam and reset.
foreach element el7 el6 leg5 leg4 leg3 leg2 leg1 leg0
  alterparam d_$element=1
  reset
  op
  set plot_$element = $curplot
  alterparam d_$element=0
end

* Swing of each element into VG
let base = {$plot_base}.vg#branch
let swing_el7 = {$plot_el7}.vg#branch - base
let swing_el6 = {$plot_el6}.vg#branch - base
let swing_leg5 = {$plot_leg5}.vg#branch - base
let swing_leg4 = {$plot_leg4}.vg#branch - base
let swing_leg3 = {$plot_leg3}.vg#branch - base
let swing_leg2 = {$plot_leg2}.vg#branch - base
let swing_leg1 = {$plot_leg1}.vg#branch - base
let swing_leg0 = {$plot_leg0}.vg#branch - base
let total = swing_el7 + swing_el6 + swing_leg5 + swing_leg4 + swing_leg3 + swing_leg2 + swing_leg1 + swing_leg0
let lsb = total / 191

* Weight error of each element in LSB
let e_el7 = swing_el7 / lsb - 64
let e_el6 = swing_el6 / lsb - 64
let e_leg5 = swing_leg5 / lsb - 32
let e_leg4 = swing_leg4 / lsb - 16
let e_leg3 = swing_leg3 / lsb - 8
let e_leg2 = swing_leg2 / lsb - 4
let e_leg1 = swing_leg1 / lsb - 2
let e_leg0 = swing_leg0 / lsb - 1
let worst = abs(e_el7)
let worst = max(worst, abs(e_el6))
let worst = max(worst, abs(e_leg5))
let worst = max(worst, abs(e_leg4))
let worst = max(worst, abs(e_leg3))
let worst = max(worst, abs(e_leg2))
let worst = max(worst, abs(e_leg1))
let worst = max(worst, abs(e_leg0))

* Unit resistance from the 2 x 2 element EL7, high
let unit = ({$plot_el7}.el7 - {$plot_el7}.vg) / abs({$plot_el7}.vel7#branch)

let unit_kohm = unit / 1000
let lsb_na = abs(lsb) * 1e9
echo "weight_err_lsb = $&worst"
echo "el7_err_lsb = $&e_el7"
echo "unit_kohm = $&unit_kohm"
echo "lsb_na = $&lsb_na"
.endc
.end
