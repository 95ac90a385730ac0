* dac_adc10 trim bench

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
* The full sweep (256 codes of four points each) takes about 1 to 2 minutes
* a run on the extracted netlist, which does not fit the budget.
* Each element is measured at the 28 codes of the list below instead: 0 and 255, every carry 2^j - 1 to 2^j
* (j = 1 to 7), its complement 255 - 2^j to 256 - 2^j, and the neighbours
* these bring in. The step figures cover only the 17 adjacent pairs of the
* list (0-1, 1-2, 2-3, 3-4, 7-8, 15-16, 31-32, 63-64, 127-128, 191-192,
* 223-224, 239-240, 247-248, 251-252, 252-253, 253-254 and 254-255), and
* monotonic compares each code of the list with the next one. A carry of a
* given length changes the bank conductance by the same amount wherever it
* falls, while the weight gained per unit of conductance falls with the code,
* so each carry's largest step is expected at its lowest code.

* Points as one dc sweep
* Every input is a function of the index source Vindex, and one dc sweep of
* the index from 0 to 86 takes all 87 points: index 0 is the base at code 0,
* index 1 the ladder at code 0, index 2 + 3 p + e the p-th code of the list
* with D10, D9 or D8 alone high (e = 0, 1, 2), and index 86 the base at code
* 255. The sweep sets the circuit up once, where each op sets it up again,
* which is most of a point's cost on the netlist with wire resistance. Below
* 0 C the control section takes every point by an op of its own instead. The
* trim codes below must be the list of the control section, which checks the
* inputs of every point.
* KLU solves this netlist about twice as fast as the default solver.
.option klu
.csparam vhigh={vdd}

* Trim code and element of each point
* The code is rounded, because pwl puts 191 at 190.99999999999989.
.func position(k) {min(max(floor((k - 2) / 3), 0), 27)}
.func trim_code(k) {floor(0.5 + pwl(position(k), 0,0, 1,1, 2,2, 3,3, 4,4, 5,7, 6,8, 7,15, 8,16, 9,31,
+ 10,32, 11,63, 12,64, 13,127, 14,128, 15,191, 16,192, 17,223, 18,224, 19,239, 20,240,
+ 21,247, 22,248, 23,251, 24,252, 25,253, 26,254, 27,255))}
.func trim_bit(k, i) {floor(trim_code(k) / 2^i) - 2 * floor(trim_code(k) / 2^(i + 1))}
.func alone(k, e) {(k >= 2) * (k <= 85) * (k - 2 - 3 * floor((k - 2) / 3) == e)}
.func ladder(k) {k == 1}

* Level between two points
* Each level runs straight from its value at point k to that at point k + 1,
* so that the first Newton step of a point of the sweep, linearized at the
* point before, already moves the inputs. With levels that step (floor alone,
* whose slope is zero), the sweep on the netlist with wire resistance took four
* times the iterations and reached false roots near -20 mA.
.func between(x, low, high) {low + (x - floor(x)) * (high - low)}
.func ladder_level(x) {between(x, ladder(floor(x)), ladder(floor(x) + 1))}
.func element_level(x, e) {between(x, alone(floor(x), e), alone(floor(x) + 1, e))}
.func trim_level(x, i) {between(x, trim_bit(floor(x), i), trim_bit(floor(x) + 1, i))}

Vindex index 0 0

* Inputs
* Each input is a behavioural current of the index into 1 ohm, in series with
* a voltage source that the control section sets for a point taken by op, at
* index 0, where every level is low. The inputs drive only gates, so each sits
* exactly at its level. KLU did not converge on the netlist with wire
* resistance with behavioural voltage sources on the inputs (5,073 iterations
* for two points at tt, against 28), and without the series sources its
* solution there moved by up to 1e-3 LSB.

* Code inputs
Bd0 0 sel_d0 I={vdd * ladder_level(v(index))}
Bd1 0 sel_d1 I={vdd * ladder_level(v(index))}
Bd2 0 sel_d2 I={vdd * ladder_level(v(index))}
Bd3 0 sel_d3 I={vdd * ladder_level(v(index))}
Bd4 0 sel_d4 I={vdd * ladder_level(v(index))}
Bd5 0 sel_d5 I={vdd * ladder_level(v(index))}
Bd8 0 sel_d8 I={vdd * element_level(v(index), 2)}
Bd9 0 sel_d9 I={vdd * element_level(v(index), 1)}
Bd10 0 sel_d10 I={vdd * element_level(v(index), 0)}
Rd0 sel_d0 0 1
Rd1 sel_d1 0 1
Rd2 sel_d2 0 1
Rd3 sel_d3 0 1
Rd4 sel_d4 0 1
Rd5 sel_d5 0 1
Rd8 sel_d8 0 1
Rd9 sel_d9 0 1
Rd10 sel_d10 0 1
Vd0 in_d0 sel_d0 0
Vd1 in_d1 sel_d1 0
Vd2 in_d2 sel_d2 0
Vd3 in_d3 sel_d3 0
Vd4 in_d4 sel_d4 0
Vd5 in_d5 sel_d5 0
Vd6 in_d6 0 0
Vd7 in_d7 0 0
Vd8 in_d8 sel_d8 0
Vd9 in_d9 sel_d9 0
Vd10 in_d10 sel_d10 0

* Trim words
Btm0_0 0 sel_tm0_0 I={vdd * trim_level(v(index), 0)}
Btm0_1 0 sel_tm0_1 I={vdd * trim_level(v(index), 1)}
Btm0_2 0 sel_tm0_2 I={vdd * trim_level(v(index), 2)}
Btm0_3 0 sel_tm0_3 I={vdd * trim_level(v(index), 3)}
Btm0_4 0 sel_tm0_4 I={vdd * trim_level(v(index), 4)}
Btm0_5 0 sel_tm0_5 I={vdd * trim_level(v(index), 5)}
Btm0_6 0 sel_tm0_6 I={vdd * trim_level(v(index), 6)}
Btm0_7 0 sel_tm0_7 I={vdd * trim_level(v(index), 7)}
Btm1_0 0 sel_tm1_0 I={vdd * trim_level(v(index), 0)}
Btm1_1 0 sel_tm1_1 I={vdd * trim_level(v(index), 1)}
Btm1_2 0 sel_tm1_2 I={vdd * trim_level(v(index), 2)}
Btm1_3 0 sel_tm1_3 I={vdd * trim_level(v(index), 3)}
Btm1_4 0 sel_tm1_4 I={vdd * trim_level(v(index), 4)}
Btm1_5 0 sel_tm1_5 I={vdd * trim_level(v(index), 5)}
Btm1_6 0 sel_tm1_6 I={vdd * trim_level(v(index), 6)}
Btm1_7 0 sel_tm1_7 I={vdd * trim_level(v(index), 7)}
Btm2_0 0 sel_tm2_0 I={vdd * trim_level(v(index), 0)}
Btm2_1 0 sel_tm2_1 I={vdd * trim_level(v(index), 1)}
Btm2_2 0 sel_tm2_2 I={vdd * trim_level(v(index), 2)}
Btm2_3 0 sel_tm2_3 I={vdd * trim_level(v(index), 3)}
Btm2_4 0 sel_tm2_4 I={vdd * trim_level(v(index), 4)}
Btm2_5 0 sel_tm2_5 I={vdd * trim_level(v(index), 5)}
Btm2_6 0 sel_tm2_6 I={vdd * trim_level(v(index), 6)}
Btm2_7 0 sel_tm2_7 I={vdd * trim_level(v(index), 7)}
Rtm0_0 sel_tm0_0 0 1
Rtm0_1 sel_tm0_1 0 1
Rtm0_2 sel_tm0_2 0 1
Rtm0_3 sel_tm0_3 0 1
Rtm0_4 sel_tm0_4 0 1
Rtm0_5 sel_tm0_5 0 1
Rtm0_6 sel_tm0_6 0 1
Rtm0_7 sel_tm0_7 0 1
Rtm1_0 sel_tm1_0 0 1
Rtm1_1 sel_tm1_1 0 1
Rtm1_2 sel_tm1_2 0 1
Rtm1_3 sel_tm1_3 0 1
Rtm1_4 sel_tm1_4 0 1
Rtm1_5 sel_tm1_5 0 1
Rtm1_6 sel_tm1_6 0 1
Rtm1_7 sel_tm1_7 0 1
Rtm2_0 sel_tm2_0 0 1
Rtm2_1 sel_tm2_1 0 1
Rtm2_2 sel_tm2_2 0 1
Rtm2_3 sel_tm2_3 0 1
Rtm2_4 sel_tm2_4 0 1
Rtm2_5 sel_tm2_5 0 1
Rtm2_6 sel_tm2_6 0 1
Rtm2_7 sel_tm2_7 0 1
Vtm0_0 in_tm0_0 sel_tm0_0 0
Vtm0_1 in_tm0_1 sel_tm0_1 0
Vtm0_2 in_tm0_2 sel_tm0_2 0
Vtm0_3 in_tm0_3 sel_tm0_3 0
Vtm0_4 in_tm0_4 sel_tm0_4 0
Vtm0_5 in_tm0_5 sel_tm0_5 0
Vtm0_6 in_tm0_6 sel_tm0_6 0
Vtm0_7 in_tm0_7 sel_tm0_7 0
Vtm1_0 in_tm1_0 sel_tm1_0 0
Vtm1_1 in_tm1_1 sel_tm1_1 0
Vtm1_2 in_tm1_2 sel_tm1_2 0
Vtm1_3 in_tm1_3 sel_tm1_3 0
Vtm1_4 in_tm1_4 sel_tm1_4 0
Vtm1_5 in_tm1_5 sel_tm1_5 0
Vtm1_6 in_tm1_6 sel_tm1_6 0
Vtm1_7 in_tm1_7 sel_tm1_7 0
Vtm2_0 in_tm2_0 sel_tm2_0 0
Vtm2_1 in_tm2_1 sel_tm2_1 0
Vtm2_2 in_tm2_2 sel_tm2_2 0
Vtm2_3 in_tm2_3 sel_tm2_3 0
Vtm2_4 in_tm2_4 sel_tm2_4 0
Vtm2_5 in_tm2_5 sel_tm2_5 0
Vtm2_6 in_tm2_6 sel_tm2_6 0
Vtm2_7 in_tm2_7 sel_tm2_7 0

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
save vg#branch vrefp#branch vprobe#branch v(refp) v(in_d0) v(in_d5) v(in_d8) v(in_d9) v(in_d10)
save v(in_tm0_0) v(in_tm0_1) v(in_tm0_2) v(in_tm0_3) v(in_tm0_4) v(in_tm0_5) v(in_tm0_6) v(in_tm0_7)
save v(in_tm1_0) v(in_tm1_1) v(in_tm1_2) v(in_tm1_3) v(in_tm1_4) v(in_tm1_5) v(in_tm1_6) v(in_tm1_7)
save v(in_tm2_0) v(in_tm2_1) v(in_tm2_2) v(in_tm2_3) v(in_tm2_4) v(in_tm2_5) v(in_tm2_6) v(in_tm2_7)

* Keep every vector that outlives one analysis in the constants plot
* Every analysis makes a new plot and makes it current, so these are always
* written and read with the const. prefix.
setplot const
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 191 192 223 224 239 240 247 248 251 252 253 254 255
let count = length(codes)
let points = 3 * count + 3
let last_point = points - 1
let w_msb = vector(count) * 0
let w_msb1 = vector(count) * 0
let w_msb2 = vector(count) * 0
let out = vector(points) * 0
let ref = vector(points) * 0
let word_0 = vector(points) * 0
let word_1 = vector(points) * 0
let word_2 = vector(points) * 0
let ladder_high = vector(points) * 0
let msb_high = vector(points) * 0
let msb1_high = vector(points) * 0
let msb2_high = vector(points) * 0
let retake = vector(points) * 0
let out_d = vector(3) * 0
let ref_d = vector(3) * 0
let swing = vector(3) * 0
let exact = vector(3) * 0
let lsb = 0
let base = 0
let pos = 0
let slot = 0
let code = 0
let code_set = -1
let element = -1
let level = 0
let rest = 0
let fallback = 0
let done = 0
let plausible = 1
let retries = 0
let failed = 0
let failed_code = -1
let deck_temp = $temp
let probe_temp = 27
let cold = deck_temp lt 0
let op_points = 0
let separation_err = 0
let constant = 0
let sum = 0
let input_errors = 0

* Largest relative departure of a weight from its target that is accepted
* The trim moves each weight by less than 7% of its target.
let window = 0.2

* Solver start when cold
* Below 0 C, Newton iteration does not converge on the extracted netlist,
* neither from the zero start nor from the point before, and a point falls
* back to gmin stepping (about 140 iterations a point at ff, -40 C, 1.98 V on
* the capacitance-only netlist, where a warm point of the sweep takes 11). A
* cold run therefore takes every point by an op of its own, which starts by
* source stepping in two fixed steps (about 40 iterations a point).
if cold
  optran 0 0 1 1n 1n 0
  option srcsteps=2
  let retake = retake + 1
end

* Take every point in one sweep when warm
* The inputs are kept in units of the supply, and each trim word as its code.
if const.cold = 0
  dc vindex 0 $&const.last_point 1
  let const.out = vg#branch
  let const.ref = -vrefp#branch
  foreach word 0 1 2
    let bits = 0
    foreach i 0 1 2 3 4 5 6 7
      let bits = bits + 2^$i * v(in_tm{$word}_$i)
    end
    let const.word_{$word} = bits / v(refp)
  end
  let const.ladder_high = (v(in_d0) + v(in_d5)) / (2 * v(refp))
  let const.msb_high = v(in_d10) / v(refp)
  let const.msb1_high = v(in_d9) / v(refp)
  let const.msb2_high = v(in_d8) / v(refp)
  let const.probe_temp = 27 + 100 * (1 / (-1000 * vprobe#branch[0]) - 1)
  let const.op_points = length(vg#branch)
  destroy all
end

while const.done = 0

  * Take the points marked for an op, each with its own sources
  * The index stays at 0, where every behavioural level is low.
  let const.slot = 0
  while const.slot < const.points
    if const.retake[const.slot] = 1
      let const.code = 0
      let const.element = -1
      if const.slot > 1
        let const.code = 255
      end
      if (const.slot > 1) & (const.slot < const.last_point)
        let const.code = const.codes[floor((const.slot - 2) / 3)]
        let const.element = const.slot - 2 - 3 * floor((const.slot - 2) / 3)
      end
      if const.code ne const.code_set
        let const.rest = const.code
        foreach i 0 1 2 3 4 5 6 7
          let const.level = vhigh * (const.rest % 2)
          alter vtm0_$i dc = $&const.level
          alter vtm1_$i dc = $&const.level
          alter vtm2_$i dc = $&const.level
          let const.rest = floor(const.rest / 2)
        end
        let const.code_set = const.code
      end
      let const.level = vhigh * (const.slot eq 1)
      foreach bit 0 1 2 3 4 5
        alter vd$bit dc = $&const.level
      end
      let const.level = vhigh * (const.element eq 0)
      alter vd10 dc = $&const.level
      let const.level = vhigh * (const.element eq 1)
      alter vd9 dc = $&const.level
      let const.level = vhigh * (const.element eq 2)
      alter vd8 dc = $&const.level
      op
      let const.op_points = const.op_points + 1
      let const.out[const.slot] = vg#branch
      let const.ref[const.slot] = -vrefp#branch
      foreach word 0 1 2
        let bits = 0
        foreach i 0 1 2 3 4 5 6 7
          let bits = bits + 2^$i * v(in_tm{$word}_$i)
        end
        let const.word_{$word}[const.slot] = bits / v(refp)
      end
      let const.ladder_high[const.slot] = (v(in_d0) + v(in_d5)) / (2 * v(refp))
      let const.msb_high[const.slot] = v(in_d10) / v(refp)
      let const.msb1_high[const.slot] = v(in_d9) / v(refp)
      let const.msb2_high[const.slot] = v(in_d8) / v(refp)
      if const.slot = 0
        let const.probe_temp = 27 + 100 * (1 / (-1000 * vprobe#branch) - 1)
      end
      let const.retake[const.slot] = 0
      destroy all
    end
    let const.slot = const.slot + 1
  end
  setplot const
  let base = out[0]
  let lsb = (out[1] - out[0]) / 63

  * Weights at every code from the first one not yet accepted
  let done = 1
  while (pos lt count) and (done eq 1)

    * Each trimmed element high alone, D10 (MSB) as entry 0
    let slot = 2 + 3 * pos
    let out_d = out[slot, slot + 2]
    let ref_d = ref[slot, slot + 2]

    * Swings, to within the run's constant
    let sum = (out_d[0] - ref_d[0]) + (out_d[1] - ref_d[1]) + (out_d[2] - ref_d[2])
    let swing = out_d - sum / 2

    * The constant, from the exact swings at code 0
    if pos eq 0
      let exact = out_d - base
      let constant = exact[0] - swing[0]
    end
    let w_msb[pos] = (swing[0] + constant) / lsb
    let w_msb1[pos] = (swing[1] + constant) / lsb
    let w_msb2[pos] = (swing[2] + constant) / lsb
    if pos eq 0
      let w_msb[0] = exact[0] / lsb
      let w_msb1[0] = exact[1] / lsb
      let w_msb2[0] = exact[2] / lsb
    end

    * Check every weight against its target
    * The card's voltage coefficient turns a strip's resistance negative at a
    * few tens of volts, so an operating point can converge to a state with
    * internal nodes far outside the rails (seen at ss, 1.98 V, with MSB-1
    * at 18000 LSB). Such a code is taken again by op with gmin stepping, then
    * with source stepping, and the run prints no figures if that also fails.
    * A fallback stays in force for the rest of the run, while later codes
    * keep their points unless they are implausible too.
    let plausible = 1
    if abs(w_msb[pos] / 512 - 1) gt window
      let plausible = 0
    end
    if abs(w_msb1[pos] / 256 - 1) gt window
      let plausible = 0
    end
    if abs(w_msb2[pos] / 128 - 1) gt window
      let plausible = 0
    end
    if plausible eq 1
      let pos = pos + 1
    else
      let retries = retries + 1
      let fallback = fallback + 1
      if fallback eq 1
        option noopiter
      end
      if fallback eq 2
        option noopiter gminsteps=0
      end
      if fallback eq 3
        let failed = 1
        let failed_code = codes[pos]
        let pos = count
      else
        let retake[slot] = 1
        let retake[slot + 1] = 1
        let retake[slot + 2] = 1
        if pos eq 0
          let retake[0] = 1
        end
        let done = 0
      end
    end
  end
end

* Check the inputs of every point
* The probe must read the deck's temperature. Each trim word must hold the
* listed code at the three points of the code and each element must be high
* alone there, while the base points hold every bit low and the ladder point
* D0 to D5 high, at codes 0 and 255.
if abs(probe_temp - deck_temp) gt 0.01
  let input_errors = 1
  echo "trim bench: no figures, the probe reads $&probe_temp C in a deck at $&deck_temp C"
end
let slot = 0
while (slot lt points) and (input_errors eq 0)
  let code = 0
  let element = -1
  if slot gt 1
    let code = 255
  end
  if (slot gt 1) and (slot lt last_point)
    let code = codes[floor((slot - 2) / 3)]
    let element = slot - 2 - 3 * floor((slot - 2) / 3)
  end
  let off = abs(word_0[slot] - code) + abs(word_1[slot] - code) + abs(word_2[slot] - code)
  let off = off + abs(msb_high[slot] - (element eq 0)) + abs(msb1_high[slot] - (element eq 1))
  let off = off + abs(msb2_high[slot] - (element eq 2)) + abs(ladder_high[slot] - (slot eq 1))
  if off gt 1e-6
    let input_errors = input_errors + 1
    echo "trim bench: no figures, point $&slot does not hold its listed inputs"
  end
  let slot = slot + 1
end

* Check the constant at code 255
* The base at code 255 is the last point. Codes 0 and 255 keep their exact
* swings, so the ranges hold no error of the separation.
if failed eq 0
  let exact = out_d - out[last_point]
  let separation_err = abs(exact[0] - swing[0] - constant)
  let w_msb[count - 1] = exact[0] / lsb
  let w_msb1[count - 1] = exact[1] / lsb
  let w_msb2[count - 1] = exact[2] / lsb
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
end
if (failed = 0) & (input_errors = 0)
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
