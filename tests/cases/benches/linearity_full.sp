* dac_adc10 linearity bench

* One copy of the DAC with VG held at mid-rail and ideal references. The code
* and trim inputs are set between operating points with alter. alterparam is
* not used, because the reset it needs reloads the whole extracted netlist
* (about 1.5 s each).

* Loop start code, read by the control section
.param trim_start=128
.csparam trim_start={trim_start}
.csparam vhigh={vdd}

* KLU orders the matrix of each operating point in a few ms, where Sparse 1.3
* takes about 0.2 s on the extracted netlist. Keep the code and trim inputs
* plain voltage sources: with behavioural sources on the code inputs, KLU failed
* to converge at some trim codes.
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

* Code inputs, set from the control section
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0
Vd10 d10 0 0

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
save vvg#branch vvrefp#branch vprobe#branch

* Results plot
* Each analysis makes a plot of its own. Its currents are copied here and the
* plot is destroyed, so every vector below lives in one place.
setplot new
set results = $curplot

* Comparison operators are the keywords lt, le, eq and so on, because < and >
* redirect input and output on a control line.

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

* Untrimmed base, every code bit low
op
set op_plot = $curplot
setplot $results
let mid_out = vector(4) * 0
let mid_out[0] = {$op_plot}.vvg#branch
let probe_current = -{$op_plot}.vprobe#branch
destroy $op_plot

* Solver start when cold
* Below 0 C, Newton iteration from the zero start overflows on the extracted
* netlist, and every operating point falls back to gmin stepping after 100
* iterations (about 240 iterations a point). The probe gives the temperature,
* and a cold run goes straight to source stepping in two fixed steps, about 42
* iterations a point. At ff, -40 C, 1.98 V a point took 0.58 s with the default
* start and 0.1 s so.
let probe_temp = 27 + 100 * (1 / (1000 * probe_current) - 1)
if probe_temp lt 0
  optran 0 0 1 1n 1n 0
  option srcsteps=2
end

* Untrimmed D8, D9 and D10 alone
* Codes are 11-bit, D0 as bit 0 and D10 as bit 10.
let slot = 1
foreach code 256 512 1024
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vhigh * (rest % 2)
    alter vd$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set op_plot = $curplot
  setplot $results
  let mid_out[slot] = {$op_plot}.vvg#branch
  destroy $op_plot
  let slot = slot + 1
end

* Sign-based loop, MSB-2 first
* The start code is rounded, because .csparam hands 255 over as
* 254.99999999999997 and % truncates to integers.
* Code A is the element alone (D8, D9 or D10), code B the binary elements below
* it and the redundant element, so that B = A - 64. Both are taken at the trial
* trim code. The loop keeps the first code where the sign flips, and flags
* saturation at code 0 or 255 or after 256 steps. A saturated word ends the
* calibration: each element above it is calibrated against a target that holds
* it, so their codes would carry its error. The words not reached stay at
* mid-code, and the run fails (pass = 0).
let sat = vector(3) * 0
let steps_total = 0
let stopped = 0
foreach word 0 1 2
  if stopped eq 1
    continue
  end
  let code_a = 256 * 2^$word
  let code_b = code_a - 64
  let trial = floor(trim_start + 0.5)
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

    * Take codes A and B
    let pair_out = vector(2) * 0
    let slot = 0
    foreach pair a b
      let rest = code_$pair
      foreach bit 0 1 2 3 4 5 6 7 8 9 10
        let level = vhigh * (rest % 2)
        alter vd$bit dc = $&level
        let rest = floor(rest / 2)
      end
      op
      set op_plot = $curplot
      setplot $results
      let pair_out[slot] = {$op_plot}.vvg#branch
      destroy $op_plot
      let slot = slot + 1
    end
    let weak = pair_out[0] lt pair_out[1]

    * Decide the direction on the first code, then look for the flip
    if started eq 0
      let up = weak
      let started = 1
    else
      if weak ne up
        let done = 1
      end
    end
    if done eq 0
      let at_end = ((up eq 1) and (trial eq 255)) or ((up eq 0) and (trial eq 0))
      if at_end or (steps ge 256)
        let sat[$word] = 1
        let done = 1
      else
        let trial = trial + 2 * up - 1
        let steps = steps + 1
      end
    end
  end
  let steps_total = steps_total + steps
  let stopped = sat[$word]
end

* Ladder codes 0 to 63 with the binary bits low
* Every word holds its final code from the loop. Code 0 is the base at those trims.
let ladder_out = vector(64) * 0
let ladder_iref = vector(64) * 0
let ladder_code = 0
while ladder_code lt 64
  let rest = ladder_code
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vhigh * (rest % 2)
    alter vd$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set op_plot = $curplot
  setplot $results
  let ladder_out[ladder_code] = {$op_plot}.vvg#branch
  let ladder_iref[ladder_code] = -{$op_plot}.vvrefp#branch
  destroy $op_plot
  let ladder_code = ladder_code + 1
end

* Binary elements D6 to D10 alone
let element_out = vector(5) * 0
let element_iref = vector(5) * 0
let slot = 0
foreach code 64 128 256 512 1024
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vhigh * (rest % 2)
    alter vd$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set op_plot = $curplot
  setplot $results
  let element_out[slot] = {$op_plot}.vvg#branch
  let element_iref[slot] = -{$op_plot}.vvrefp#branch
  destroy $op_plot
  let slot = slot + 1
end

* Carry codes, simulated directly
* A 10-bit code k with D6 clear is the 11-bit code 128 floor(k / 64) + k mod 64.
let check_code = vector(8) * 0
let check_out = vector(8) * 0
let slot = 0
foreach code 127 128 255 256 511 512 767 768
  let check_code[slot] = $code
  let rest = 128 * floor($code / 64) + $code % 64
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vhigh * (rest % 2)
    alter vd$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set op_plot = $curplot
  setplot $results
  let check_out[slot] = {$op_plot}.vvg#branch
  destroy $op_plot
  let slot = slot + 1
end

* Swings of D6 to D10 into VG
let base = ladder_out[0]
let swing = element_out - base

* Binary part of each segment b, D7 as bit 0 to D10 as bit 3
* D7 is not trimmed, so its swing serves the untrimmed set as well.
let binary = vector(16) * 0
let binary_mid = vector(16) * 0
let mid_swing = vector(4) * 0
let mid_swing[0] = swing[1]
let mid_swing[1] = mid_out[1] - mid_out[0]
let mid_swing[2] = mid_out[2] - mid_out[0]
let mid_swing[3] = mid_out[3] - mid_out[0]
let segment = 0
while segment lt 16
  let rest = segment
  let position = 0
  while position lt 4
    let binary[segment] = binary[segment] + (rest % 2) * swing[position + 1]
    let binary_mid[segment] = binary_mid[segment] + (rest % 2) * mid_swing[position]
    let rest = floor(rest / 2)
    let position = position + 1
  end
  let segment = segment + 1
end

* Endpoint LSB
let ladder_rise = ladder_out - ladder_out[0]
let lsb = (binary[15] + ladder_rise[63]) / 1023
let lsb_mid = (binary_mid[15] + ladder_rise[63]) / 1023

* DNL over the 63 ladder steps and the 15 carries
let ladder_step = ladder_out[1,63] - ladder_out[0,62]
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

* Reference current at the worst code, D6 included
let iref_max = vecmax(ladder_iref)
let element = 0
while element lt 5
  let iref_max = iref_max + element_iref[element] - ladder_iref[0]
  let element = element + 1
end
let iref_max_ua = iref_max * 1e6

* Superposition check at the carry codes
let superposed = vector(8) * 0
let slot = 0
while slot lt 8
  let superposed[slot] = binary[floor(check_code[slot] / 64)] + ladder_out[check_code[slot] % 64]
  let slot = slot + 1
end
let superposition_err_lsb = vecmax(abs(check_out - superposed)) / lsb

* Pass: rows dnl (0.5 LSB) and inl (1.0 LSB), and no saturated loop
let sat_any = vecmax(sat)
let pass = (dnl_max_lsb le 0.5) and (inl_max_lsb le 1.0) and (sat_any eq 0)

let trim_msb2 = trims[0]
let trim_msb1 = trims[1]
let trim_msb = trims[2]
let sat_msb2 = sat[0]
let sat_msb1 = sat[1]
let sat_msb = sat[2]
let lsb_na = lsb * 1e9
echo "trim_msb2 = $&trim_msb2"
echo "trim_msb1 = $&trim_msb1"
echo "trim_msb = $&trim_msb"
echo "sat_msb2 = $&sat_msb2"
echo "sat_msb1 = $&sat_msb1"
echo "sat_msb = $&sat_msb"
echo "steps_total = $&steps_total"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "iref_max_ua = $&iref_max_ua"
echo "dnl_untrimmed_lsb = $&dnl_untrimmed_lsb"
echo "superposition_err_lsb = $&superposition_err_lsb"
echo "lsb_na = $&lsb_na"
echo "pass = $&pass"
.endc
.end
