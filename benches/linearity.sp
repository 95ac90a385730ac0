* dac_adc10 linearity bench

* One copy of the DAC with VG held at mid-rail and ideal references. The code
* and trim inputs are set between operating points with alter. alterparam is
* not used, because the reset it needs reloads the whole extracted netlist
* (about 1.5 s each).

* Operating points
* A run takes 25 points when each loop flips after one step: 12 at mid-code
* trim (every code bit low, then D8, D9, D10, D6, D7 and each ladder leg
* alone), one for each code that a loop tries, one with every bit low at each
* loop's final code, and the carry codes 127, 255, 511 and 767 at the final
* trims. Code 128 of a loop takes no point. Because VG is held, each element's
* swing depends only on its own bit and trim word, and the DAC is measured by
* superposition of the swings.
* The 12 points at mid-code trim and the 4 carry points are known before they
* are taken, so a warm run takes each set as one dc sweep of the index source
* Vindex (indices 0 to 11 and 12 to 15), which sets the circuit up once where
* each op sets it up again. The loops' points depend on the points before
* them and stay ops.

* Loop start code, read by the control section
* A negative value computes each word's start code from the step table of its
* bank; 0 to 255 starts every word there.
.param trim_start=-1
.csparam trim_start={trim_start}
.csparam vhigh={vdd}

* KLU orders the matrix of each operating point in a few ms, where Sparse 1.3
* takes about 0.2 s on the extracted netlist.
* Node damping is needed because the res_xhigh_po body model turns negative
* beyond about 50 V across a short strip. Undamped Newton steps from the zero
* start reached that false root at slow, 27 C, 1.98 V (74 V on the MSB-1 trim
* node and 2.5 mA into VG).
.option klu nodedamping=1

Vvg vg 0 {vdd/2}
Vvrefp vrefp 0 {vdd}
Vvrefn vrefn 0 0
Vvdd vdd 0 {vdd}

* Temperature probe, apart from the DAC
Vprobe probe 0 1
Rprobe probe 0 1k tc1=0.01

* Code of each index point
* Indices 0 to 11 are the points at mid-code trim, 12 to 15 the lower sides
* of the carries. The code is rounded, because pwl does not return its points
* exactly.
.func code_at(k) {floor(0.5 + pwl(min(max(k, 0), 15), 0,0, 1,256, 2,512, 3,1024, 4,64, 5,128,
+ 6,1, 7,2, 8,4, 9,8, 10,16, 11,32, 12,191, 13,447, 14,959, 15,1471))}
.func code_bit(k, i) {floor(code_at(k) / 2^i) - 2 * floor(code_at(k) / 2^(i + 1))}

* Level between two points
* Each level runs straight from its value at index k to that at k + 1, so that
* the first Newton step of a point of a sweep, linearized at the point before,
* already moves the inputs; levels that step took four times the iterations
* on the netlist with wire resistance and reached false roots there.
.func between(x, low, high) {low + (x - floor(x)) * (high - low)}
.func code_level(x, i) {between(x, code_bit(floor(x), i), code_bit(floor(x) + 1, i))}

Vindex index 0 0

* Code inputs
* Each input is a behavioural current of the index into 1 ohm, in series with
* a voltage source that the control section sets for an op, at index 0, where
* every level is low. The inputs drive only gates, so each sits exactly at
* its level. KLU did not converge on the netlist with wire resistance with
* behavioural voltage sources on the inputs (5,073 iterations for two points
* at tt, against 28), and without the series sources its solution there moved
* by up to 1e-3 LSB.
Bd0 0 sel_d0 I={vdd * code_level(v(index), 0)}
Bd1 0 sel_d1 I={vdd * code_level(v(index), 1)}
Bd2 0 sel_d2 I={vdd * code_level(v(index), 2)}
Bd3 0 sel_d3 I={vdd * code_level(v(index), 3)}
Bd4 0 sel_d4 I={vdd * code_level(v(index), 4)}
Bd5 0 sel_d5 I={vdd * code_level(v(index), 5)}
Bd6 0 sel_d6 I={vdd * code_level(v(index), 6)}
Bd7 0 sel_d7 I={vdd * code_level(v(index), 7)}
Bd8 0 sel_d8 I={vdd * code_level(v(index), 8)}
Bd9 0 sel_d9 I={vdd * code_level(v(index), 9)}
Bd10 0 sel_d10 I={vdd * code_level(v(index), 10)}
Rd0 sel_d0 0 1
Rd1 sel_d1 0 1
Rd2 sel_d2 0 1
Rd3 sel_d3 0 1
Rd4 sel_d4 0 1
Rd5 sel_d5 0 1
Rd6 sel_d6 0 1
Rd7 sel_d7 0 1
Rd8 sel_d8 0 1
Rd9 sel_d9 0 1
Rd10 sel_d10 0 1
Vd0 d0 sel_d0 0
Vd1 d1 sel_d1 0
Vd2 d2 sel_d2 0
Vd3 d3 sel_d3 0
Vd4 d4 sel_d4 0
Vd5 d5 sel_d5 0
Vd6 d6 sel_d6 0
Vd7 d7 sel_d7 0
Vd8 d8 sel_d8 0
Vd9 d9 sel_d9 0
Vd10 d10 sel_d10 0

* Trim inputs, set from the control section
Vtm0_0 tm0_0 0 0
Vtm0_1 tm0_1 0 0
Vtm0_2 tm0_2 0 0
Vtm0_3 tm0_3 0 0
Vtm0_4 tm0_4 0 0
Vtm0_5 tm0_5 0 0
Vtm0_6 tm0_6 0 0
Vtm0_7 tm0_7 0 0
Vtm1_0 tm1_0 0 0
Vtm1_1 tm1_1 0 0
Vtm1_2 tm1_2 0 0
Vtm1_3 tm1_3 0 0
Vtm1_4 tm1_4 0 0
Vtm1_5 tm1_5 0 0
Vtm1_6 tm1_6 0 0
Vtm1_7 tm1_7 0 0
Vtm2_0 tm2_0 0 0
Vtm2_1 tm2_1 0 0
Vtm2_2 tm2_2 0 0
Vtm2_3 tm2_3 0 0
Vtm2_4 tm2_4 0 0
Vtm2_5 tm2_5 0 0
Vtm2_6 tm2_6 0 0
Vtm2_7 tm2_7 0 0
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ tm0_0 tm0_1 tm0_2 tm0_3 tm0_4 tm0_5 tm0_6 tm0_7
+ tm1_0 tm1_1 tm1_2 tm1_3 tm1_4 tm1_5 tm1_6 tm1_7
+ tm2_0 tm2_1 tm2_2 tm2_3 tm2_4 tm2_5 tm2_6 tm2_7
+ vrefp vrefn vg vdd 0 dac_adc10

.control
set num_threads=1
save vvg#branch vvrefp#branch vprobe#branch v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)

* Results plot
* Each analysis makes a plot of its own. Its currents are copied here and the
* plot is destroyed, so every vector below lives in one place.
setplot new
set results = $curplot

* Step tables of the three banks, table_0 (MSB-2) to table_2 (MSB)
* The sizer writes them with the sizing, at tt, 27 C, 1.8 V.
.include $ROOT/build/adc10/trim_table.inc

* Comparison operators are the keywords lt, le, eq and so on, because < and >
* redirect input and output on a control line.
* Currents into VG are the branch current of Vvg. Currents drawn from VREFP are
* the negated branch current of Vvrefp.

* Trim codes, word 0 (MSB-2) to word 2 (MSB)
* Words not yet calibrated stay at mid-code.
let trims = unitvec(3) * 128
foreach word 0 1 2
  let rest = trims[$word]
  foreach bit 0 1 2 3 4 5 6 7
    let level = vhigh * (rest % 2)
    alter vtm{$word}_$bit dc = $&level
    let rest = floor(rest / 2)
  end
end

* Solver start when cold
* Below 0 C, Newton iteration does not converge on the extracted netlist,
* neither from the zero start nor from the point before, and every point falls
* back to gmin stepping after 100 iterations (about 240 iterations a point).
* A cold run therefore takes every point by an op of its own, which goes
* straight to source stepping in two fixed steps, about 42 iterations a point.
* At ff, -40 C, 1.98 V a point took 0.58 s with the default start and 0.1 s
* so. The probe must read the temperature of the deck.
let op_points = 0
let input_errors = 0
let deck_temp = $temp
let cold = deck_temp lt 0
if cold
  optran 0 0 1 1n 1n 0
  option srcsteps=2
end

* Points at mid-code trim
* Codes are 11-bit, D0 as bit 0 and D10 as bit 10, and the point at index k
* has code mid_code[k]. The first point has every bit low.
compose mid_code values 0 256 512 1024 64 128 1 2 4 8 16 32
let mid_out = vector(12) * 0
let mid_ref = vector(12) * 0
let mid_seen = vector(12) * 0
if cold eq 0
  dc vindex 0 11 1
  set sweep_plot = $curplot
  setplot $results
  let mid_out = {$sweep_plot}.vvg#branch
  let mid_ref = -{$sweep_plot}.vvrefp#branch
  let probe_current = -{$sweep_plot}.vprobe#branch[0]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let mid_seen = mid_seen + 2^$bit * {$sweep_plot}.d$bit / vhigh
  end
  let op_points = op_points + length(mid_out)
  destroy $sweep_plot
else
  let slot = 0
  while slot lt 12
    let rest = mid_code[slot]
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let level = vhigh * (rest % 2)
      alter vd$bit dc = $&level
      let rest = floor(rest / 2)
    end
    op
    set op_plot = $curplot
    setplot $results
    let mid_out[slot] = {$op_plot}.vvg#branch
    let mid_ref[slot] = -{$op_plot}.vvrefp#branch
    if slot eq 0
      let probe_current = -{$op_plot}.vprobe#branch
    end
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let mid_seen[slot] = mid_seen[slot] + 2^$bit * {$op_plot}.d$bit / vhigh
    end
    destroy $op_plot
    let op_points = op_points + 1
    let slot = slot + 1
  end
end
let probe_temp = 27 + 100 * (1 / (1000 * probe_current) - 1)
if abs(probe_temp - deck_temp) gt 0.01
  let input_errors = input_errors + 1
  echo "linearity bench: no figures, the probe reads $&probe_temp C in a deck at $&deck_temp C"
end
if vecmax(abs(mid_seen - mid_code)) gt 1e-6
  let input_errors = input_errors + 1
  echo "linearity bench: no figures, the points at mid-code trim do not hold their codes"
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  alter vd$bit dc = 0
end

* Swings at mid-code trim
* Slots 1 to 3 are D8, D9 and D10, slots 4 and 5 the redundant element D6 and
* MSB-3 D7, slots 6 to 11 the ladder legs D0 to D5.
let mid_swing = mid_out - mid_out[0]
let mid_drawn = mid_ref - mid_ref[0]

* Swing of a trimmed element at a trial code, estimated
* Only the element's own current moves with its trim word. In a point with its
* bit alone high, the current drawn from VREFP is the element's current in the
* high state plus leakage of the off switches, which does not move with the
* code. The loop estimates the swing at a trial code as the swing at an anchor
* code plus twice the change of that current, which holds when both states of
* the element move by the same share, because the references lie vdd/2 either
* side of VG. On the extracted DAC they do so to within 0.1% from code 0 to 255
* at tt, slow and fast, but not at a carry of the bank when hot: at ff, 125 C
* the low state moved by 0.2 to 2.8 times the high state over the single steps
* next to 128, where the off trim gates leak. The leakage of an element's own
* switch is not small there either (about 6 uA of the 12 uA that MSB-2 draws
* from VREFP at ff, 125 C, 1.98 V), so the ratio of the mid-code swing to the
* drawn current is no estimate of the factor 2.

* Sign-based loop, MSB-2 first
* The start code is rounded, because .csparam hands 255 over as
* 254.99999999999997 and % truncates to integers.
* Code A is the element alone (D8, D9 or D10), code B the binary elements below
* it and the redundant element, so that B = A - 64. The swing of B is the sum
* of the swings of D6, D7 and of the trimmed elements below at their final
* codes, so each step needs one point, with the element alone at the trial
* code. The loop keeps the first code where the estimated sign flips. A point
* with every bit low at that code then gives the exact swing there, and the
* loop walks on from it, anchored there, if the exact sign has not flipped.
* It flags saturation at code 0 or 255 or after 256 steps. A saturated word
* ends the calibration: each element above it is calibrated against a target
* that holds it, so their codes would carry its error. The words not reached
* stay at mid-code, and the run fails (pass = 0).
* Code 128 of every word needs no point of its own: the element's swing there
* is its mid-code swing, and the base is the one that the word started from,
* with the words below at their final codes and the words above at mid-code.
let sat = vector(3) * 0
let starts = vector(3) * 0 - 1
let guesses = vector(3) * 0 - 1
let scales = vector(3) * 0
let exact_swing = vector(3) * 0
let exact_drawn = vector(3) * 0
let checks = vector(3) * 0
let steps_total = 0
let stopped = 0
let base_out = mid_out[0]
let base_ref = mid_ref[0]
let table_scale = 1
foreach word 0 1 2
  if stopped eq 1
    continue
  end
  let code_a = 256 * 2^$word
  let target = mid_swing[4] + mid_swing[5]
  let below = 0
  while below lt $word
    let target = target + exact_swing[below]
    let below = below + 1
  end

  * Start code
  * A guess first: the code whose tabled weight, scaled by the measured
  * mid-code swing, comes nearest the target, with the table's steps scaled as
  * the word below found them (MSB-2 takes the table as it is). The table holds
  * the typical case, while hot a bank steps up to half as much again. One
  * point at the guess then sets the scale of this word's table, within 0.5 to 2
  * times, and gives a second guess. The words above take that scale only from
  * a guess 4 or more codes from mid-code, because a single step is no measure
  * of it. The loop starts on the first guess, whose point it uses again, where
  * the second lies within one code of it, and on the second otherwise. Of two
  * equally near codes the lower is taken.
  let word_base_out = base_out
  let word_base_ref = base_ref
  let anchor_swing = mid_swing[$word + 1]
  let anchor_drawn = mid_drawn[$word + 1]
  let trial = floor(trim_start + 0.5)
  let have_point = 0
  let point_code = -1
  let first_guess = trial
  let scale = table_scale
  if trim_start lt 0
    let table = table_{$word}
    let relative = table / table[128] - 1
    let wanted = target / mid_swing[$word + 1] - 1
    let scale = table_scale
    let guess = 0
    while guess lt 2
      let trial = 0
      let best = abs(scale * relative[0] - wanted)
      let code = 1
      while code lt 256
        if abs(scale * relative[code] - wanted) lt best
          let best = abs(scale * relative[code] - wanted)
          let trial = code
        end
        let code = code + 1
      end
      if guess eq 0
        let first_guess = trial
      end
      if (guess eq 0) and (trial ne 128)
        let rest = trial
        foreach bit 0 1 2 3 4 5 6 7
          let level = vhigh * (rest % 2)
          alter vtm{$word}_$bit dc = $&level
          let rest = floor(rest / 2)
        end
        let rest = code_a
        foreach bit 0 1 2 3 4 5 6 7 8 9 10
          let level = vhigh * (rest % 2)
          alter vd$bit dc = $&level
          let rest = floor(rest / 2)
        end
        op
        set op_plot = $curplot
        setplot $results
        let a_out = {$op_plot}.vvg#branch
        let a_ref = -{$op_plot}.vvrefp#branch
        destroy $op_plot
        let op_points = op_points + 1
        let have_point = 1
        let point_code = trial
        let measured = 2 * (a_ref - base_ref - anchor_drawn) / mid_swing[$word + 1]
        let scale = min(2, max(0.5, measured / relative[trial]))
        if abs(trial - 128) ge 4
          let table_scale = scale
        end
        let guess = 1
      else
        let guess = 2
      end
    end
  end
  if have_point and (abs(trial - point_code) le 1)
    let trial = point_code
  end
  let starts[$word] = trial
  let guesses[$word] = first_guess
  let scales[$word] = scale

  let steps = 0
  let started = 0
  let done = 0
  while done eq 0
    let trims[$word] = trial

    * Set the trial code on the word
    let rest = trial
    foreach bit 0 1 2 3 4 5 6 7
      let level = vhigh * (rest % 2)
      alter vtm{$word}_$bit dc = $&level
      let rest = floor(rest / 2)
    end

    * Element alone at the trial code
    * The point that set the start is used again where the loop starts on it.
    if trial eq 128
      let a_out = word_base_out + mid_swing[$word + 1]
      let a_ref = word_base_ref + mid_drawn[$word + 1]
    end
    let again = have_point and (steps eq 0) and (trial eq point_code)
    if (trial ne 128) and (again eq 0)
      let rest = code_a
      foreach bit 0 1 2 3 4 5 6 7 8 9 10
        let level = vhigh * (rest % 2)
        alter vd$bit dc = $&level
        let rest = floor(rest / 2)
      end
      op
      set op_plot = $curplot
      setplot $results
      let a_out = {$op_plot}.vvg#branch
      let a_ref = -{$op_plot}.vvrefp#branch
      destroy $op_plot
      let op_points = op_points + 1
    end
    let trial_swing = anchor_swing + 2 * (a_ref - base_ref - anchor_drawn)
    let weak = trial_swing lt target

    * Decide the direction on the first code, then look for the flip
    let flipped = 0
    if started eq 0
      let up = weak
      let started = 1
    else
      if weak ne up
        let flipped = 1
      end
    end
    let at_end = ((up eq 1) and (trial eq 255)) or ((up eq 0) and (trial eq 0))
    if flipped or at_end or (steps ge 256)

      * Exact swing at this code, from a point with every bit low
      if trial eq 128
        let base_out = word_base_out
        let base_ref = word_base_ref
        let exact = mid_swing[$word + 1]
        let exact_ref = mid_drawn[$word + 1]
      else
        foreach bit 0 1 2 3 4 5 6 7 8 9 10
          alter vd$bit dc = 0
        end
        op
        set op_plot = $curplot
        setplot $results
        let base_out = {$op_plot}.vvg#branch
        let base_ref = -{$op_plot}.vvrefp#branch
        destroy $op_plot
        let op_points = op_points + 1
        let checks[$word] = checks[$word] + 1
        let exact = a_out - base_out
        let exact_ref = a_ref - base_ref
      end
      let exact_weak = exact lt target
      if steps eq 0

        * On the start code the exact sign sets the direction
        let up = exact_weak
        let at_end = ((up eq 1) and (trial eq 255)) or ((up eq 0) and (trial eq 0))
        if at_end
          let sat[$word] = 1
          let done = 1
        end
      else
        if exact_weak ne up
          let done = 1
        else
          if at_end or (steps ge 256)
            let sat[$word] = 1
            let done = 1
          end
        end
      end
      let anchor_swing = exact
      let anchor_drawn = exact_ref
    end
    if done eq 0
      let trial = trial + 2 * up - 1
      let steps = steps + 1
    end
  end
  let exact_swing[$word] = anchor_swing
  let exact_drawn[$word] = anchor_drawn

  let steps_total = steps_total + steps
  let stopped = sat[$word]
end

* Carry codes at the final trims, simulated directly
* Every word holds its final code from the loop. A 10-bit code k with D6 clear
* is the 11-bit code 128 floor(k / 64) + k mod 64, so the lower sides of the
* carries 127, 255, 511 and 767 are 191, 447, 959 and 1471, each the ladder at
* code 63 with binary elements. The upper sides are binary elements alone
* (128, 256 and 512 are D8, D9 and D10, 768 is D10 and D9), which draw on the
* held VG each through its own path, so they superpose exactly and are not
* taken again.
compose check_code values 127 255 511 767
compose check_point values 191 447 959 1471
let check_out = vector(4) * 0
let check_ref = vector(4) * 0
let check_seen = vector(4) * 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  alter vd$bit dc = 0
end
if cold eq 0
  dc vindex 12 15 1
  set sweep_plot = $curplot
  setplot $results
  let check_out = {$sweep_plot}.vvg#branch
  let check_ref = -{$sweep_plot}.vvrefp#branch
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let check_seen = check_seen + 2^$bit * {$sweep_plot}.d$bit / vhigh
  end
  let op_points = op_points + length(check_out)
  destroy $sweep_plot
else
  let slot = 0
  while slot lt 4
    let rest = check_point[slot]
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let level = vhigh * (rest % 2)
      alter vd$bit dc = $&level
      let rest = floor(rest / 2)
    end
    op
    set op_plot = $curplot
    setplot $results
    let check_out[slot] = {$op_plot}.vvg#branch
    let check_ref[slot] = -{$op_plot}.vvrefp#branch
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let check_seen[slot] = check_seen[slot] + 2^$bit * {$op_plot}.d$bit / vhigh
    end
    destroy $op_plot
    let op_points = op_points + 1
    let slot = slot + 1
  end
end
if vecmax(abs(check_seen - check_point)) gt 1e-6
  let input_errors = input_errors + 1
  echo "linearity bench: no figures, the carry points do not hold their codes"
end

* Swings of D7 to D10, D7 as position 0 to D10 as position 3
* D7 is not trimmed, so its mid-code swing holds at every trim. A word that the
* loop did not reach holds its mid-code swing.
let base = base_out
let swing = vector(4) * 0
let swing[0] = mid_swing[5]
let mid_binary_swing = vector(4) * 0
let mid_binary_swing[0] = mid_swing[5]
let drawn_final = vector(3) * 0
let word = 0
while word lt 3
  let swing[word + 1] = mid_swing[word + 1]
  let drawn_final[word] = mid_drawn[word + 1]
  if starts[word] ge 0
    let swing[word + 1] = exact_swing[word]
    let drawn_final[word] = exact_drawn[word]
  end
  let mid_binary_swing[word + 1] = mid_swing[word + 1]
  let word = word + 1
end

* Ladder by superposition of its legs
let leg_swing = vector(6) * 0
let bit = 0
while bit lt 6
  let leg_swing[bit] = mid_swing[bit + 6]
  let bit = bit + 1
end
let ladder_rise = vector(64) * 0
let ladder_code = 1
while ladder_code lt 64
  let rest = ladder_code
  let bit = 0
  while bit lt 6
    let ladder_rise[ladder_code] = ladder_rise[ladder_code] + (rest % 2) * leg_swing[bit]
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let ladder_code = ladder_code + 1
end

* Binary part of each segment b, D7 as bit 0 to D10 as bit 3
let binary = vector(16) * 0
let binary_mid = vector(16) * 0
let segment = 0
while segment lt 16
  let rest = segment
  let position = 0
  while position lt 4
    let binary[segment] = binary[segment] + (rest % 2) * swing[position]
    let binary_mid[segment] = binary_mid[segment] + (rest % 2) * mid_binary_swing[position]
    let rest = floor(rest / 2)
    let position = position + 1
  end
  let segment = segment + 1
end

* Endpoint LSB
let lsb = (binary[15] + ladder_rise[63]) / 1023
let lsb_mid = (binary_mid[15] + ladder_rise[63]) / 1023

* DNL over the 63 ladder steps and the 15 carries
let ladder_step = ladder_rise[1,63] - ladder_rise[0,62]
let carry = binary[1,15] - binary[0,14] - ladder_rise[63]
let carry_mid = binary_mid[1,15] - binary_mid[0,14] - ladder_rise[63]
let dnl_max_lsb = max(vecmax(abs(ladder_step / lsb - 1)), vecmax(abs(carry / lsb - 1)))
let dnl_untrimmed_lsb = max(vecmax(abs(ladder_step / lsb_mid - 1)), vecmax(abs(carry_mid / lsb_mid - 1)))

* INL, endpoint fit
* A code 64 b + l reads binary(b) + ladder(l), so its error is a segment part
* plus a ladder part, and the worst of a segment lies at the ladder's highest
* or lowest part.
let ladder_inl = ladder_rise / lsb - vector(64)
let segment_inl = binary / lsb - 64 * vector(16)
let ladder_high = vecmax(ladder_inl)
let ladder_low = vecmin(ladder_inl)
let inl_max_lsb = vecmax(max(abs(segment_inl + ladder_high), abs(segment_inl + ladder_low)))

* Superposition check at the carry codes
let superposition_err = 0
let slot = 0
while slot lt 4
  let code = check_code[slot]
  let superposed = base + binary[floor(code / 64)] + ladder_rise[code % 64]
  let superposition_err = max(superposition_err, abs(check_out[slot] - superposed))
  let slot = slot + 1
end
let superposition_err_lsb = superposition_err / lsb

* Reference current at the worst code, D6 included
* The binary elements draw from VREFP only through their own bits, because VG
* is held, so the worst code has D6 to D10 high and the ladder code that draws
* most. A ladder leg draws less when legs near it are high too, since they lift
* its node: the ladder's current is the sum of its legs' currents alone, less
* a term for each pair of high legs i < j below the top leg. In an ideal ladder
* that term goes as 2^(i - j) (1 - 4^(j - 5)); its scale is set so that the sum
* meets the current of ladder code 63, from the carry point 127 (D7 and ladder
* code 63) less the current of D7. The run that
* compares it with all 64 codes simulated directly is iref_hand_check in
* tests/linearity_bench.rs.
let ladder_alone = vector(6) * 0
let bit = 0
while bit lt 6
  let ladder_alone[bit] = mid_drawn[bit + 6]
  let bit = bit + 1
end
let pairs = vector(64) * 0
let ladder_code = 1
while ladder_code lt 64
  let i = 0
  while i lt 5
    let j = i + 1
    while j lt 5
      let both = (floor(ladder_code / 2^i) % 2) * (floor(ladder_code / 2^j) % 2)
      let pairs[ladder_code] = pairs[ladder_code] + both * 2^(i - j) * (1 - 4^(j - 5))
      let j = j + 1
    end
    let i = i + 1
  end
  let ladder_code = ladder_code + 1
end
let ladder_sum = vector(64) * 0
let ladder_code = 1
while ladder_code lt 64
  let rest = ladder_code
  let bit = 0
  while bit lt 6
    let ladder_sum[ladder_code] = ladder_sum[ladder_code] + (rest % 2) * ladder_alone[bit]
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let ladder_code = ladder_code + 1
end
let ladder_63 = check_ref[0] - base_ref - mid_drawn[5]
let pair_scale = (ladder_sum[63] - ladder_63) / pairs[63]
let ladder_drawn = ladder_sum - pair_scale * pairs
let binary_drawn = mid_drawn[4] + mid_drawn[5] + drawn_final[0] + drawn_final[1] + drawn_final[2]
let iref_max_ua = (base_ref + vecmax(ladder_drawn) + binary_drawn) * 1e6

* Pass: rows dnl (0.5 LSB) and inl (1.0 LSB), and no saturated loop
let sat_any = vecmax(sat)
let pass = (dnl_max_lsb le 0.5) and (inl_max_lsb le 1.0) and (sat_any eq 0)

let checks_total = checks[0] + checks[1] + checks[2]
let trim_msb2 = trims[0]
let trim_msb1 = trims[1]
let trim_msb = trims[2]
let start_msb2 = starts[0]
let start_msb1 = starts[1]
let start_msb = starts[2]
let guess_msb2 = guesses[0]
let guess_msb1 = guesses[1]
let guess_msb = guesses[2]
let scale_msb2 = scales[0]
let scale_msb1 = scales[1]
let scale_msb = scales[2]
let sat_msb2 = sat[0]
let sat_msb1 = sat[1]
let sat_msb = sat[2]
let lsb_na = lsb * 1e9
let mid_w6_lsb = mid_swing[4] / lsb
let mid_w7_lsb = mid_swing[5] / lsb
let mid_w8_lsb = mid_swing[1] / lsb
let mid_w9_lsb = mid_swing[2] / lsb
let mid_w10_lsb = mid_swing[3] / lsb
let leg_lsb = leg_swing / lsb
let leg0_lsb = leg_lsb[0]
let leg1_lsb = leg_lsb[1]
let leg2_lsb = leg_lsb[2]
let leg3_lsb = leg_lsb[3]
let leg4_lsb = leg_lsb[4]
let leg5_lsb = leg_lsb[5]
if input_errors eq 0
  echo "trim_msb2 = $&trim_msb2"
  echo "trim_msb1 = $&trim_msb1"
  echo "trim_msb = $&trim_msb"
  echo "start_msb2 = $&start_msb2"
  echo "start_msb1 = $&start_msb1"
  echo "start_msb = $&start_msb"
  echo "guess_msb2 = $&guess_msb2"
  echo "guess_msb1 = $&guess_msb1"
  echo "guess_msb = $&guess_msb"
  echo "scale_msb2 = $&scale_msb2"
  echo "scale_msb1 = $&scale_msb1"
  echo "scale_msb = $&scale_msb"
  echo "sat_msb2 = $&sat_msb2"
  echo "sat_msb1 = $&sat_msb1"
  echo "sat_msb = $&sat_msb"
  echo "steps_total = $&steps_total"
  echo "exact_checks = $&checks_total"
  echo "op_points = $&op_points"
  echo "dnl_max_lsb = $&dnl_max_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
  echo "iref_max_ua = $&iref_max_ua"
  echo "dnl_untrimmed_lsb = $&dnl_untrimmed_lsb"
  echo "superposition_err_lsb = $&superposition_err_lsb"
  echo "lsb_na = $&lsb_na"
  echo "mid_w6_lsb = $&mid_w6_lsb"
  echo "mid_w7_lsb = $&mid_w7_lsb"
  echo "mid_w8_lsb = $&mid_w8_lsb"
  echo "mid_w9_lsb = $&mid_w9_lsb"
  echo "mid_w10_lsb = $&mid_w10_lsb"
  echo "leg0_lsb = $&leg0_lsb"
  echo "leg1_lsb = $&leg1_lsb"
  echo "leg2_lsb = $&leg2_lsb"
  echo "leg3_lsb = $&leg3_lsb"
  echo "leg4_lsb = $&leg4_lsb"
  echo "leg5_lsb = $&leg5_lsb"
  echo "pass = $&pass"
end
.endc
.end
