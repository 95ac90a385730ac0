* dac_adc10 trim bench

* Op form of the bench, kept for the tests: every point is an op of its own,
* with the inputs on plain voltage sources.

* One copy of the DAC, with VG held at mid-rail by an ideal source and every
* code and trim input on its own ideal source at 0 or vdd. Because VG is held,
* each element's current depends only on its own code bit and trim word, so
* the three trim words are set to the same code c together.

* Three points a code
* At each code the bench takes D10, D9 and D8 each alone, and from each point
* the current into VG and the current drawn from VREFP. With element w high
* and the others low, VG takes the rest of the DAC (R, which no trim moves),
* the high-state current H_w of w and the low-state currents of the other two,
* while VREFP gives H_w plus the leakage p_w of the off switches. Summing the
* three points gives the sum of the low-state currents, so that the swing of
* each element is
*   swing_w = VG_w - (sum over v of VG_v - VREFP_v) / 2 + (R - sum of p_v) / 2
* The last term is one constant for the run. A point with every bit low at
* code 0 gives the swings exactly there, and so the constant, which is the
* same for all three elements. A second such point at code 255 gives it again
* at the other end of the range, and separation_err_lsb is how far it moved,
* in LSB. Hot, the off switches' leakage moves a little with the code (0.05
* LSB of the MSB from code 0 to 255 at ff, 125 C), so codes 0 and 255 keep
* their exact swings.
* A run takes 87 points: the base at code 0 (the first point), the ladder at
* code 63 for the LSB, three points at each of the 28 codes and the base at
* code 255.

* Codes measured
* One operating point takes about 0.03 s on the extracted netlist at 27 C and
* about 0.1 s at -40 C, after about 3 s of loading the kit, so the full sweep
* (256 codes of four points each, about 1 to 2 minutes a run) does not fit.
* Each element is measured at the 28 codes of the list below instead: 0 and 255, every carry 2^j - 1 to 2^j
* (j = 1 to 7), its complement 255 - 2^j to 256 - 2^j, and the neighbours
* these bring in. The step figures cover only the 17 adjacent pairs of the
* list (0-1, 1-2, 2-3, 3-4, 7-8, 15-16, 31-32, 63-64, 127-128, 191-192,
* 223-224, 239-240, 247-248, 251-252, 252-253, 253-254 and 254-255), and
* monotonic compares each code of the list with the next one. A carry of a
* given length changes the bank conductance by the same amount wherever it
* falls, while the weight gained per unit of conductance falls with the code,
* so each carry's largest step is expected at its lowest code.

* Trim inputs
* The parameters hold the state of the first point. The control section
* changes the sources with alter, because a reset reloads the kit library
* (about 1 s a time) while alter takes effect at the next operating point.
* KLU solves this netlist about twice as fast as the default solver.
.option klu
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0
.param tm0_0=0 tm0_1=0 tm0_2=0 tm0_3=0 tm0_4=0 tm0_5=0 tm0_6=0 tm0_7=0
.param tm1_0=0 tm1_1=0 tm1_2=0 tm1_3=0 tm1_4=0 tm1_5=0 tm1_6=0 tm1_7=0
.param tm2_0=0 tm2_1=0 tm2_2=0 tm2_3=0 tm2_4=0 tm2_5=0 tm2_6=0 tm2_7=0

* Code inputs
Vd0 in_d0 0 {d0*vdd}
Vd1 in_d1 0 {d1*vdd}
Vd2 in_d2 0 {d2*vdd}
Vd3 in_d3 0 {d3*vdd}
Vd4 in_d4 0 {d4*vdd}
Vd5 in_d5 0 {d5*vdd}
Vd6 in_d6 0 {d6*vdd}
Vd7 in_d7 0 {d7*vdd}
Vd8 in_d8 0 {d8*vdd}
Vd9 in_d9 0 {d9*vdd}
Vd10 in_d10 0 {d10*vdd}

* Trim words
Vtm0_0 in_tm0_0 0 {tm0_0*vdd}
Vtm0_1 in_tm0_1 0 {tm0_1*vdd}
Vtm0_2 in_tm0_2 0 {tm0_2*vdd}
Vtm0_3 in_tm0_3 0 {tm0_3*vdd}
Vtm0_4 in_tm0_4 0 {tm0_4*vdd}
Vtm0_5 in_tm0_5 0 {tm0_5*vdd}
Vtm0_6 in_tm0_6 0 {tm0_6*vdd}
Vtm0_7 in_tm0_7 0 {tm0_7*vdd}
Vtm1_0 in_tm1_0 0 {tm1_0*vdd}
Vtm1_1 in_tm1_1 0 {tm1_1*vdd}
Vtm1_2 in_tm1_2 0 {tm1_2*vdd}
Vtm1_3 in_tm1_3 0 {tm1_3*vdd}
Vtm1_4 in_tm1_4 0 {tm1_4*vdd}
Vtm1_5 in_tm1_5 0 {tm1_5*vdd}
Vtm1_6 in_tm1_6 0 {tm1_6*vdd}
Vtm1_7 in_tm1_7 0 {tm1_7*vdd}
Vtm2_0 in_tm2_0 0 {tm2_0*vdd}
Vtm2_1 in_tm2_1 0 {tm2_1*vdd}
Vtm2_2 in_tm2_2 0 {tm2_2*vdd}
Vtm2_3 in_tm2_3 0 {tm2_3*vdd}
Vtm2_4 in_tm2_4 0 {tm2_4*vdd}
Vtm2_5 in_tm2_5 0 {tm2_5*vdd}
Vtm2_6 in_tm2_6 0 {tm2_6*vdd}
Vtm2_7 in_tm2_7 0 {tm2_7*vdd}

* Temperature probe, apart from the DAC
Vprobe probe 0 1
Rprobe probe 0 1k tc1=0.01

* References, summing node and supply
Vrefp refp 0 {vdd}
Vrefn refn 0 0
Vg vg 0 {vdd/2}
Vsupply supply 0 {vdd}

Xdac in_d0 in_d1 in_d2 in_d3 in_d4 in_d5 in_d6 in_d7 in_d8 in_d9 in_d10
+ in_tm0_0 in_tm0_1 in_tm0_2 in_tm0_3 in_tm0_4 in_tm0_5 in_tm0_6 in_tm0_7
+ in_tm1_0 in_tm1_1 in_tm1_2 in_tm1_3 in_tm1_4 in_tm1_5 in_tm1_6 in_tm1_7
+ in_tm2_0 in_tm2_1 in_tm2_2 in_tm2_3 in_tm2_4 in_tm2_5 in_tm2_6 in_tm2_7
+ refp refn vg supply 0 dac_adc10

.control
set num_threads=1

* Keep every vector that outlives one point in the constants plot
* Every op makes a new plot and makes it current, so these are always written
* and read with the const. prefix.
setplot const
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 191 192 223 224 239 240 247 248 251 252 253 254 255
let count = length(codes)
let w_msb = vector(count) * 0
let w_msb1 = vector(count) * 0
let w_msb2 = vector(count) * 0
let out_d = vector(3) * 0
let ref_d = vector(3) * 0
let swing = vector(3) * 0
let exact = vector(3) * 0
let level = 0
let lsb = 0
let base = 0
let pos = 0
let rest = 0
let bit_level = 0
let fallback = 0
let settled = 0
let plausible = 0
let retries = 0
let failed = 0
let failed_code = -1
let probe_temp = 27
let op_points = 0
let separation_err = 0
let constant = 0
let sum = 0

* Largest relative departure of a weight from its target that is accepted
* The trim moves each weight by less than 7% of its target.
let window = 0.2

* Base at code 0, which also gives the supply and the temperature
* Every trim and code input starts low.
op
let const.op_points = const.op_points + 1
let const.level = v(refp)
let const.probe_temp = 27 + 100 * (1 / (-1000 * vprobe#branch) - 1)
let const.base = vg#branch

* Solver start when cold
* Below 0 C, Newton iteration from the zero start overflows on the extracted
* netlist and falls back to gmin stepping at every point, as in the linearity
* bench; a cold run goes straight to source stepping in two fixed steps.
if const.probe_temp < 0
  optran 0 0 1 1n 1n 0
  option srcsteps=2
end

* LSB from the ladder at code 0
* The trimmed elements sit low at the same code in both points, so their
* currents cancel in the difference.
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = $&const.level
end
op
let const.op_points = const.op_points + 1
let const.lsb = (vg#branch - const.base) / 63
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = 0
end
destroy all

* Sweep the trim codes
while const.pos < const.count

  * Set bit i of every trim word to bit i of the code
  let const.rest = const.codes[const.pos]
  foreach i 0 1 2 3 4 5 6 7
    let const.bit_level = (const.rest % 2) * const.level
    alter vtm0_$i dc = $&const.bit_level
    alter vtm1_$i dc = $&const.bit_level
    alter vtm2_$i dc = $&const.bit_level
    let const.rest = floor(const.rest / 2)
  end

  let const.settled = 0
  while const.settled = 0

    * Base again at code 0 after a solver fallback there
    if (const.pos = 0) & (const.retries > 0)
      op
      let const.op_points = const.op_points + 1
      let const.base = vg#branch
    end

    * Each trimmed element high alone, D10 (MSB) as entry 0
    let const.rest = 0
    foreach d 10 9 8
      alter vd$d dc = $&const.level
      op
      let const.op_points = const.op_points + 1
      let const.out_d[const.rest] = vg#branch
      let const.ref_d[const.rest] = -vrefp#branch
      alter vd$d dc = 0
      let const.rest = const.rest + 1
    end

    * Swings, to within the run's constant
    let const.sum = (const.out_d[0] - const.ref_d[0]) + (const.out_d[1] - const.ref_d[1]) + (const.out_d[2] - const.ref_d[2])
    let const.swing = const.out_d - const.sum / 2

    * The constant, from the exact swings at code 0
    if const.pos = 0
      let const.exact = const.out_d - const.base
      let const.constant = const.exact[0] - const.swing[0]
    end
    let const.w_msb[const.pos] = (const.swing[0] + const.constant) / const.lsb
    let const.w_msb1[const.pos] = (const.swing[1] + const.constant) / const.lsb
    let const.w_msb2[const.pos] = (const.swing[2] + const.constant) / const.lsb
    if const.pos = 0
      let const.w_msb[0] = const.exact[0] / const.lsb
      let const.w_msb1[0] = const.exact[1] / const.lsb
      let const.w_msb2[0] = const.exact[2] / const.lsb
    end

    * Drop this code's plots, which slow every later point as they pile up
    destroy all

    * Check every weight against its target
    * The card's voltage coefficient turns a strip's resistance negative at a
    * few tens of volts, so an operating point can converge to a state with
    * internal nodes far outside the rails (seen at ss, 1.98 V, with MSB-1
    * at 18000 LSB). Such a code is taken again with gmin stepping, then with
    * source stepping, and the run prints no figures if that also fails. A
    * fallback stays in force for the rest of the sweep.
    let const.plausible = 1
    if abs(const.w_msb[const.pos] / 512 - 1) > const.window
      let const.plausible = 0
    end
    if abs(const.w_msb1[const.pos] / 256 - 1) > const.window
      let const.plausible = 0
    end
    if abs(const.w_msb2[const.pos] / 128 - 1) > const.window
      let const.plausible = 0
    end
    if const.plausible = 1
      let const.settled = 1
    else
      let const.retries = const.retries + 1
      let const.fallback = const.fallback + 1
      if const.fallback = 1
        option noopiter
      end
      if const.fallback = 2
        option noopiter gminsteps=0
      end
      if const.fallback = 3
        let const.settled = 1
        let const.failed = 1
        let const.failed_code = const.codes[const.pos]
      end
    end
  end

  * Stop at the first code that stays implausible
  if const.failed = 1
    let const.pos = const.count
  else
    let const.pos = const.pos + 1
  end
end

* Check the constant at code 255
* The sweep ends on code 255, so the trim words are there already. Codes 0 and
* 255 keep their exact swings, so the ranges hold no error of the separation.
if const.failed = 0
  op
  let const.op_points = const.op_points + 1
  let const.exact = const.out_d - vg#branch
  let const.separation_err = abs(const.exact[0] - const.swing[0] - const.constant)
  let const.w_msb[const.count - 1] = const.exact[0] / const.lsb
  let const.w_msb1[const.count - 1] = const.exact[1] / const.lsb
  let const.w_msb2[const.count - 1] = const.exact[2] / const.lsb
  destroy all
end

* Figures of each element
setplot const
let separation_err_lsb = separation_err / lsb
let last = count - 1
let range_down_lsb = 512 - w_msb[0]
let range_up_lsb = w_msb[last] - 512
let msb1_range_down_lsb = 256 - w_msb1[0]
let msb1_range_up_lsb = w_msb1[last] - 256
let msb2_range_down_lsb = 128 - w_msb2[0]
let msb2_range_up_lsb = w_msb2[last] - 128

* Largest step over the adjacent pairs, and monotonic over the list
let step_max_lsb = 0
let msb1_step_max_lsb = 0
let msb2_step_max_lsb = 0
let step_max_code = -1
let msb1_step_max_code = -1
let msb2_step_max_code = -1
let monotonic = 1
let pos = 0
while pos < last
  let step = w_msb[pos + 1] - w_msb[pos]
  let step1 = w_msb1[pos + 1] - w_msb1[pos]
  let step2 = w_msb2[pos + 1] - w_msb2[pos]
  if step <= 0 | step1 <= 0 | step2 <= 0
    let monotonic = 0
  end
  if codes[pos + 1] - codes[pos] = 1
    if abs(step) > step_max_lsb
      let step_max_lsb = abs(step)
      let step_max_code = codes[pos]
    end
    if abs(step1) > msb1_step_max_lsb
      let msb1_step_max_lsb = abs(step1)
      let msb1_step_max_code = codes[pos]
    end
    if abs(step2) > msb2_step_max_lsb
      let msb2_step_max_lsb = abs(step2)
      let msb2_step_max_code = codes[pos]
    end
  end
  let pos = pos + 1
end

* Weights either side of mid-code, for the hand check, and each element's
* mid-code weight, for the wire allowance test
* Codes 127 and 128 are entries 13 and 14 of the list.
let w_msb_127 = w_msb[13]
let w_msb_128 = w_msb[14]
let step_msb_127 = w_msb_128 - w_msb_127
let w_msb1_128 = w_msb1[14]
let w_msb2_128 = w_msb2[14]
let lsb_na = lsb * 1e9

if failed = 1
  echo "trim bench: no figures, trim code $&failed_code gave implausible weights with every solver fallback"
else
  echo "range_down_lsb = $&range_down_lsb"
  echo "range_up_lsb = $&range_up_lsb"
  echo "step_max_lsb = $&step_max_lsb"
  echo "msb1_range_down_lsb = $&msb1_range_down_lsb"
  echo "msb1_range_up_lsb = $&msb1_range_up_lsb"
  echo "msb1_step_max_lsb = $&msb1_step_max_lsb"
  echo "msb2_range_down_lsb = $&msb2_range_down_lsb"
  echo "msb2_range_up_lsb = $&msb2_range_up_lsb"
  echo "msb2_step_max_lsb = $&msb2_step_max_lsb"
  echo "monotonic = $&monotonic"
  echo "lsb_na = $&lsb_na"
  echo "w_msb_127 = $&w_msb_127"
  echo "w_msb_128 = $&w_msb_128"
  echo "step_msb_127 = $&step_msb_127"
  echo "w_msb1_128 = $&w_msb1_128"
  echo "w_msb2_128 = $&w_msb2_128"
  echo "step_max_code = $&step_max_code"
  echo "msb1_step_max_code = $&msb1_step_max_code"
  echo "msb2_step_max_code = $&msb2_step_max_code"
  echo "solver_retries = $&retries"
  echo "separation_err_lsb = $&separation_err_lsb"
  echo "op_points = $&op_points"
end
.endc
.end
