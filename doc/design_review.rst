Design review
=============

This table follows each finding of the plan's design review (DR1 to DR12), of the second review of the plan (SR1 to SR4) and of the measurements on the first drawn array (M1 and M2), of the calibration model on the drawn DAC (C1 and C2), of the register file's review (RF1 and RF2) and of the third review, after the second drawn DAC (TR1 to TR5), to the test or run that covers it. Where the part is not built yet, the row says so, and the same item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Ladder legs carry switch on-resistance and the series units do not, so the R-2R ratio drifts. At 0.8% on-resistance in every leg the ladder alone gives 0.157 LSB of DNL at the 31 to 32 step.
     - The plan put an always-on switch in every series unit. SR1 showed that those switches fail, so the series units carry no switch, the termination keeps a copy of the leg switch, and every element and leg switch is held to at most 0.2% of its element at the worst corner.
     - The drift is reproduced by the equation test ``ladder_with_leg_on_resistance_drifts`` (tests/equations.rs), and the sizer's network model gives the same 31 to 32 step with leg switches at 0.8% (case ``dr1_ladder_on_resistance`` in tests/sizer_cases.rs, input in tests/cases/sizer). The sizer builds every switch from unit fingers in proportion to its element's conductance and holds every element and leg switch within 0.2% of its element over all 27 cases (0.139% at worst, at slow, 125 °C, 1.62 V, with the card's body coefficient; test ``switch_fraction_by_hand`` in tests/sizer_checks.rs). The array ``dac_adc10_array`` is drawn without series switches, and the drawn switch cells take the sizing's finger counts.
   * - DR2
     - high
     - Trim transmission gates at mid-rail lose their overdrive cold at low supply, so a bank sized at tt misses its range and step at ss, −40 °C, 1.62 V.
     - R_C2 || R_trim at the switched end, gates from unit fingers, range and step predicted at all 27 cases.
     - The sizer puts R_C2 and the bank at the switched end, builds each gate from unit fingers, takes gate on-resistance from ngspice operating points at all 27 cases (``cumin devices``) and predicts range and step at every case (doc/sizing_adc10.md). Case ``dr2_cold_low_supply_gate`` in tests/sizer_cases.rs redraws the MSB's bank with its gates at mid-rail and shows the miss at ss, −40 °C, 1.62 V, which the design at the rail does not have. The banks are drawn at the switched end (``dac_adc10_trim`` and the ``dac_adc10_tg_*`` cells). The study in ``benches/study`` measures the 1 µm gate at 11.0 kΩ at tt, 27 °C, 1.8 V and 337 kΩ at ss, −40 °C, 1.62 V at mid-rail, against 0.82 and 0.84 kΩ at the 0 V rail.
   * - DR3
     - high
     - A read latch captured on the rising edge stores the precharge level, and an unregistered write address lets a new row's word line rise while CLK is high.
     - Inputs registered on the edge, a self-timed write pulse, and a read in non-overlapping phases.
     - Not built yet (``regfile:part:periphery``, ``regfile:bench:pattern``).
   * - DR4
     - medium
     - One read port presents one word, but the DAC needs three trim words at once.
     - Words 0 to 2 drive the static outputs TQ0 to TQ2.
     - Not built yet (``regfile:part:cell``, ``regfile:case:static-outputs``).
   * - DR5
     - medium
     - A fixed LSB current in a bench doubles the trim range it reports, the worst reference current needs D6 set, and MSB-1 figures under MSB names would be judged by MSB rows.
     - LSB measured in the same run, reference current over all 2048 codes, each trimmed element's figures under their own names.
     - Every bench takes its LSB from the same run. benches/trim.sp prints each trimmed element's figures under its own names, and its LSB matches vdd / (64 R_u) to 0.0002% (tests/trim_bench.rs). benches/linearity.sp takes the reference current over all 2048 codes; a sweep of the 64 ladder codes with D6 to D10 high agrees with it (test ``iref_hand_check`` in tests/linearity_bench.rs), and the worst ladder code is 53, not 63.
   * - DR6
     - high
     - Full-code linearity runs at every corner do not fit CI's hour.
     - Superposition bench with the major carries simulated directly, and a budget from one timed extracted run.
     - benches/linearity.sp measures by superposition, with the binary elements alone and the ladder as the sum of its six legs alone. It prints its error against the four major-carry codes simulated directly, at most 0.0044 LSB over the 27 cases and the 120 mismatch samples of ``signoff run signoff/dac_adc10.toml``. A full 1024-code sweep at tt gives the bench's DNL within 0.0012 LSB (test ``superposition_against_full_sweep``), and the 64 ladder codes simulated directly lie within 0.0012 LSB of the superposed legs (test ``ladder_superposition_against_direct_sweep``). The run's budget is set in operating points and in the cost of one (TR1).
   * - DR7
     - high
     - No legal 125 kΩ unit gives 200 µm² of body, and dummy rows double the sites.
     - Long units at w = 1.41 µm, one row with end dummies only, and the area reported before layout.
     - ``dac_adc10_array`` is one row of 27 units and four end dummies at w = 1.41 µm. Its bounding box is 9,225 µm² at the sized unit of 190 kΩ (the ``dac_adc10_array.area_um2`` figure of ``signoff run signoff/dac_adc10.toml``). The drawn ``dac_adc10`` is 31,308 µm² (32,954 µm² in the first drawn attempt, with 1 µm switch fingers), over the 20,000 µm² of the area row (``dac_adc10:spec:area``): the trim block's strips and the routing channels take far more than the plan's 5,000 µm² for them. An earlier sum-of-parts model, which packed short strips into shared columns, had predicted 18,857 µm²; the sizer now takes the area from the generated layout (test ``dac_layout_has_every_port_and_the_sizing_area`` in tests/dac.rs), and its array part equals the drawn array's bounding box (test ``area_of_the_array_against_its_layout`` in tests/sizer_checks.rs).
   * - DR8
     - high
     - A yield model with a half-step residual and no switch drift overstates yield.
     - Full-step residual, corner drift and bank mismatch in the sizer's model, at least 99% at every corner.
     - The sizer's weight Monte Carlo (4,000 samples, seed 1) trims every sample with the sign-based loop from mid-code at each of the 27 cases, with the switches at that case and every bank branch's own mismatch, and keeps only designs with a chance of at least 0.99 that 38 of 40 samples pass at every case (0.9935 at worst for the adc10 design, doc/sizing_adc10.md). Its mismatch matches a hand propagation within 1.3% (test ``yield_model_spread_against_its_analytic_sigma`` in tests/sizer_checks.rs). On the drawn DAC, the 40-sample yield row passes every sample at the three corners (``signoff sim signoff/dac_adc10.toml linearity --samples 40``).
   * - DR9
     - medium
     - A narrow top branch of a trim bank has a sigma of several trim steps at the bank's carry.
     - Top branches wide or split into unit branches, bank mismatch in the yield model.
     - The sizer widens a bank branch, or splits it into equal strings at the widest strip, until every carry step of the bank stays within the 0.5 LSB step limit at 4 sigma, and the yield model draws each branch's mismatch. Case ``dr9_narrow_top_branch`` in tests/sizer_cases.rs redraws the MSB's top branch at 0.35 µm and shows the carry past the limit. The banks are drawn in ``dac_adc10_trim``.
   * - DR10
     - medium
     - The calibration loop has no exit at the code ends.
     - Stop at 0 and 255 with a saturation flag and pass = 0, and a 256-step bound.
     - The bench's loop stops at 0 and 255 with a saturation flag and pass = 0 (test ``out_of_range_target_saturates`` and the behavioural cases in tests/linearity_bench.rs); the sizer's loop has the same exits (tests/sizer_cases.rs). The calibrate module's loop has the same exits and the bench's loop order: its tests run a hand-solved three-element network from mid-code, from both ends and with the target out of range in each direction (tests/calibrate.rs), and the case ``out_of_range`` saturates the MSB in the model and in the bench alike (tests/calibrate_proof.rs). The sign-inversion fault has both halves: ``calibration_sign`` in the bench fails ``spec:inl_tt`` (2.97 LSB at tt against 1 LSB in the faults run of ``signoff run signoff/dac_adc10.toml`` at commit e7450ac) and ``calibration_sign_model`` in the calibrate module fails the hand-solved test.
   * - DR11
     - medium
     - The trim-switch fault cannot fail trim_down, because code 0 opens every branch.
     - The fault fails spec:trim_up only.
     - The patch ``tests/faults/trim_switch_min.patch`` draws each side of every trim gate as one transistor of the kit's minimum width (0.42 µm, rule difftap.2), and the patched DAC is still clean in DRC and LVS. In a spec run on the patched copy (``signoff run signoff/dac_adc10.toml --only spec``) the MSB range up fell to 13.6 to 15.0 LSB over the 27 cases, below the 16 LSB row, and the largest step rose to 2.6 to 3.5 LSB. The entries ``trim_switch_min_up`` and ``trim_switch_min_step`` fail the same figures at tt alone, rows ``trim_up_tt`` (14.24 LSB) and ``trim_step_tt`` (2.93 LSB), in the faults run at commit e7450ac. An earlier patch drew one 2 µm finger a side, the smallest gate of the cell generator; the gates sit next to a rail (DR2), so the range up stayed at 17.8 LSB or more and that fault was not caught.
   * - DR12
     - medium
     - ngspice 45 drops the body temperature coefficient of res_xhigh_po, and a clean ``make`` would need sign-off output for the datasheet.
     - The sizer budgets with the model card's coefficient, and the datasheet is its own target.
     - The kit module reads the coefficient from the model card in ``$PDK_ROOT`` (−2.47e-3 per kelvin, test ``card_from_the_kit`` in tests/kit.rs). The sizer budgets current, range, step and switch share with it and prints every worst figure both with it and as ngspice shows it; the worst reference current is 138 µA with it and 110 µA without (doc/sizing_adc10.md), and a hand sum at tt agrees with the sizer (test ``worst_reference_current_by_hand`` in tests/sizer_checks.rs). The datasheet is not built yet (``adc10:view:datasheet``).

Findings of the second review
-----------------------------

Each case was read against the plan. SR1 was simulated, and SR2 to SR4 concern the register file, which is not built yet, so their rules are recorded here and their cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - ID
     - Failing case
     - Rule or fix
     - Covered by
   * - SR1
     - The always-on gates in the series units join nodes near VG = vdd/2, where a gate has little overdrive. A series gate of twice the leg switch's width measured 8.4 to 9.0 kΩ in the ladder at tt, 27 °C, 1.8 V, and 66 to 162 kΩ at ss, −40 °C, 1.62 V. The 31 to 32 step was then 0.61 LSB off at tt and 7.4 LSB off at ss. Moving the gates to the far end of each series unit gave 2.65 LSB at the 21 to 22 step at ss.
     - No switch in the series units. The termination keeps a copy of the leg switch. With leg switches of 0.5% of their leg at tt and no series gates, the 31 to 32 step was −0.098 LSB at tt and −0.114 LSB at ss, and those leg switches reached 0.64% at ss. Every element and leg switch is therefore held to at most 0.2% of its element at the worst corner, which the study did not simulate.
     - The study decks ``benches/study/midrail_switch.sp`` and ``benches/study/ladder_series_switch.sp`` (run by ``make -C benches/study``; figures in ``benches/study/README.md``). The array is drawn without series switches, and the sizer holds every element and leg switch within 0.2% of its element at all 27 cases. The linearity bench measures each ladder leg alone on the extracted DAC: over the 27 cases of ``signoff run signoff/dac_adc10.toml`` (the clean-clone CI run of commit 5a8581b) the ladder's worst carry step, from the legs' weights, is 0.033 LSB off at fast, 125 °C, 1.62 V, and each leg lies within 0.028 LSB of its binary weight. Under mismatch the worst carry step of the ladder is 0.26 LSB off (slow, sample 2).
   * - SR2
     - No bench compares the static outputs TQ0 to TQ2 with the stored words. An inverted, swapped or bit-reversed tap passes LVS and every locked row, and would drive the calibration loop to saturation.
     - TQn[i] equals stored bit i of word n. The pattern bench compares all 24 TQ bits with the expected words after every write and adds each mismatch to its error count.
     - Not built yet (``regfile:case:static-outputs``).
   * - SR3
     - A read of the word being written in the same cycle opens both word lines after one edge, so DOUT may return old data, new data or a mix.
     - A read of the word being written returns the old word. The write word line rises only after the read word line has fallen. The Verilog model and the pattern bench both hold this rule.
     - Not built yet (``regfile:case:same-address``).
   * - SR4
     - The read strobe comes from a delay chain while the bit line discharges through a two-device stack, so with slow NMOS and fast PMOS, or one weak cell, the latch can close before the bit line crosses its threshold. The locked corners move both devices together.
     - The strobe is timed from a replica bit line with margin. The pattern bench runs at the kit's sf and fs corners and over fixed-seed mismatch samples with zero errors before the block counts as closed.
     - Not built yet (``regfile:case:strobe-margin``).

Findings of the first drawn array
---------------------------------

Both were measured on the extracted ``dac_adc10_array``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - The kit draws the mismatch of res_xhigh_po for each instance, so two copies of the array in one Monte Carlo sample are two different circuits. With identical drive, two copies of the extracted array differed by −0.77% to +0.53% in output current over seeds 1, 2, 3, 100 and 5000 at tt, 27 °C, 1.8 V. The array bench measured each element in its own copy against a baseline in another copy, so its Monte Carlo weight errors (0.09 to 0.42 LSB) mixed copy-to-copy differences into every element.
     - Every bench holds exactly one copy of the block and changes its inputs between operating points.
     - benches/array.sp holds one copy and steps the element drives in its control section. Test ``two_copies_differ_under_mismatch`` in tests/array_bench.rs reproduces the failing case on the generated netlist (+0.16%, +0.67%, +0.24%, −0.22% and −0.44% at seeds 1, 2, 3, 100 and 5000). In ``signoff sim signoff/dac_adc10.toml array --samples 40`` on the extracted array, the signed EL7 weight error of the one-copy bench has a standard deviation of 0.094 LSB against a hand estimate of 0.085 LSB from the kit's coefficient (test ``el7_spread_hand_estimate``).
   * - M2
     - medium
     - ngspice 45 applies no body temperature coefficient to res_xhigh_po. The continuous card that the combined library loads gives −2.47e-3 per kelvin at 2 kΩ/sq, but the drawn unit reads 199.84 kΩ at −40 °C and 199.82 kΩ at 125 °C in the array bench, so every simulated temperature case lacks a body drift of about 22% at 125 °C.
     - The sizer budgets current, range, step and switch share with the card's coefficient and prints each worst figure with it and as ngspice shows it.
     - Kit test ``card_from_the_kit`` (the coefficient and the 0.78 body factor at 125 °C), the sizing report doc/sizing_adc10.md, and the pending row ``adc10:case:resistor-tc``.

Findings of the calibration model
---------------------------------

Both came from setting the calibration model and the sizer beside the linearity and trim benches on ``dac_adc10`` extracted with capacitance only (the calibration report, ``cumin calibrate adc10 --report tests/cases/calibration``). The report now runs on the extraction with wire resistance (TR5).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - medium
     - The off trim gates leak. At 125 °C the bench's largest trim steps exceed the sizer's by 11% to 22% at tt, 1.8 V and by 36% to 50% at fast, 1.98 V (MSB 0.427 LSB against 0.267 LSB), and at fast the sizer's codes sit two and three codes from the bench's. The calibration model without the off transistors' current missed the bench by the same amount at tt, 125 °C (MSB step 0.267 against 0.306 LSB).
     - The calibration model takes each off transistor's subthreshold current from an ngspice sweep over the channel's voltage and drop, and agrees with the bench within 4% at both hot cases. The sizer takes each off gate's current from the device table (``cumin devices``, one finger held off near each rail at drops of 0.1 and 0.4 V), in series with its branch string, and each side of a gate has the fewest fingers that hold it within 1% of its branch. On the 220 kΩ design, drawn without that current, the bench measured the MSB's largest step at 0.850 LSB at fast, 125 °C, 1.62 V against the sizer's 0.264 LSB, and the sizer with it gives 0.850 LSB. The sizer then refuses that design and draws the 210 kΩ design with gates of 1 to 4 NMOS and 1 to 11 PMOS fingers, whose largest step the sizer predicts at 0.398 LSB and the sign-off measures at 0.400 LSB (fast, 125 °C, 1.62 V).
     - Cases ``tt_hot`` and ``fast_hot`` in tests/calibrate_proof.rs for the model. For the sizer, tests ``off_gate_current_against_ngspice`` and ``leakage_tangent_against_the_exact_bank`` in tests/sizer_checks.rs, ``off_current_matches_a_single_point`` in tests/devices.rs and ``sizer_steps_against_the_bench`` in tests/trim_bench.rs, which sets the sizer's largest MSB step and its steps at 63 to 64 and 127 to 128 beside the bench at fast, 125 °C, 1.62 V and at tt, 27 °C, 1.8 V. The sign-off's ``trim_step`` row is met at all 27 cases. The listed misses ``sizer_typical_hot`` and ``sizer_fast_hot`` still miss on the converged codes, which the drawn wiring in the sizer's figures moves, and stand in the pending row ``adc10:miss:sizer-leakage``.
   * - C2
     - low
     - Under mismatch a bank can fall at its own carries. Over all 256 codes the model finds MSB-2 falling by 0.012 LSB and MSB-1 by 0.051 LSB at 127 to 128 in sample 38 at tt, and MSB-2 by 0.085 LSB at 63 to 64 in sample 8 at slow. The trim bench prints monotonic = 0 for sample 38 as well. The loop still converges in both, and DNL after trim is 0.131 and 0.538 LSB, the latter the sample that fails the yield row.
     - None yet. The plan asks for monotonic banks over all codes, which no row judges. Without mismatch every bank rises over all 256 codes at all 27 cases (test ``trim_steps_and_falls_at_every_case`` in tests/calibrate.rs).
     - Cases ``sample_38_tt`` and ``sample_8_slow`` in tests/calibrate_proof.rs (the model and the trim bench agree on the flag), and the pending row ``adc10:case:trim-monotonic``.

Findings of the register file's review
--------------------------------------

The register file's limits and budgets had one more review, which gave RF1 and RF2. Both concern the periphery, which is not built yet, so each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RF1
     - high
     - A read word line of the previous address stays selected for 122 to 324 ps after the edge while the registered address is decoded. With precharge already off, it pulled a 10 fF bit line from 1.8 V to 0.48 V at tt and to 0.13 V at ss, −40 °C, 1.62 V, so the next word reads the previous word's bit.
     - Precharge release and word-line enable come from a dummy address path, and the replica word line from its dummy row.
     - Not built yet (``regfile:case:rf1-previous-word``); the pattern bench must read a word and then one with the opposite bits at every corner.
   * - RF2
     - high
     - The write pulse starts at the edge, but the write word line may only rise after the read ends. The read tracks the NMOS stack, slowest hot, so at ss, 125 °C, 1.62 V the read ended at 1,436 ps and a 34-inverter chain at 1,406 ps, and no write happened.
     - The write pulse starts when the read word line falls and is ended by a write replica; the minimum clock period goes into the Liberty.
     - Not built yet (``regfile:case:rf2-write-pulse``); the pattern bench at five corners and the Liberty minimum period.

Findings of the third review
----------------------------

The second drawn DAC missed the area row, its wiring moved the MSB by 3.1 LSB in an extraction with wire resistance, and its clean-clone CI took 103 minutes held to two cores. The plan then changed its floorplan, its wiring rules and its time budget, and a review of those changes gave TR1 to TR5. TR1 is built. TR2 concerns the floorplan and TR3 to TR5 the wiring. The computed wiring, the sizer's compensation and the calibrate module's fold are built. The floorplan and the Verilog-A model are not, so their cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR1
     - high
     - A budget in seconds cannot hold with wire resistance. At 0.46 s an operating point, a compensated linearity run at tt takes about 28 s and the slowest case about 77 s, and a Monte Carlo sample walks about 36 loop steps by its own mismatch, which a start code predicted before the run does not shorten. The rows alone would need about 56 minutes on two cores.
     - Budgets in operating points (30 a linearity run, 90 a trim run) and in the cost of one (0.3 s). The linearity bench computes each bank's start code from the element currents that it measures at mid-code and takes the ladder by superposition of its legs. Planted faults fail project rows at tt alone. The CI's time is itemised on two cores, and the sign-off moves to wire resistance only when a two-core CI holds it.
     - Rows ``linearity_points`` (20 to 27 points over the 27 cases), ``linearity_points_mc`` (23 to 29 over 120 samples) and ``trim_points`` (87) of ``signoff run signoff/dac_adc10.toml``, whose eight planted faults, five of them on the rows at tt, took 213 s on two cores in the run of commit e7450ac. Single runs of the sign-off's decks, one core each, at tt, at fast, −40 °C, 1.98 V (the slowest case) and at Monte Carlo sample 1 at tt (codes 163, 177 and 135, farthest from mid-code), on both netlists (README, CI time). An operating point with wire resistance costs 0.42 to 0.62 s, over its 0.3 s (``adc10:bench:time-budget``). The clean-clone CI under ``taskset -c 0,1`` (README, CI time).
   * - TR2
     - high
     - The floorplan's first budget (18,900 µm²) does not fit the present sizing. The trim strips need 35 columns (43 µm) of the field's height, and cells placed only under their own strips need bands of 22 and 28 µm, a box of about 21,000 µm².
     - Cells spread over the full width in two bands of about 10 µm, trim columns budgeted by packing, and a sizer that rejects a candidate over 20,000 µm² by its drawn box.
     - Not built yet (``dac_adc10:spec:area``).
   * - TR3
     - medium
     - Wiring compensated at the typical case drifts. At fast, 125 °C, 1.62 V the body is 0.68 of nominal, so 146 Ω becomes 0.91% of the MSB instead of 0.61%, and the metals' coefficients add 8 to 47 Ω that neither the sizer nor ngspice shows. The range up would fall to 15.6 to 16.8 LSB.
     - The sizer applies each layer's coefficients to the computed wiring at every case and sizes the range with them.
     - The generator computes each trimmed element's wiring from its own drawing (``layout::wiring``), by layer, and the sizer draws every candidate, takes that wiring and scales each layer's part by its corner value and its own coefficients at every case (README, Sizing). Test ``hot_wiring_against_a_sum_over_the_layers`` (tests/layout_wiring.rs) solves the drawn network at 125 °C and sets it beside the sum of each layer's part at 30 °C times its own factor, within 0.05 Ω. On the drawn 210 kΩ design at code 128 the MSB's wiring is 145.5 Ω at 27 °C and 180.7 Ω at tt, 125 °C, and at slow, 125 °C (the high resistor corner) 267.3 Ω, with 292.4 and 328.5 Ω for MSB-1 and MSB-2. The vias and contacts carry much smaller coefficients than the metals, so the MSB's wiring grows by about 24% from 27 to 125 °C, not a third. Test ``wiring_is_in_series_at_every_code`` (tests/sizer_cases.rs) adds the scaled wiring at all 256 trim codes at three cases against a hand calculation from the card, and ``drawn_wiring_settles_and_shortens_rc1`` shows R_C1 drawn shorter by the wiring within one trim step and a drawing whose wiring does not settle refused. The design's range holds the drift: the sizer's MSB range at every case is in doc/sizing_adc10.md, and the sign-off's ranges are given under ``adc10:case:wire-resistance``.
   * - TR4
     - medium
     - The extraction adds head contacts that the card may also hold. If the sizer leaves them out, its wiring is 26% to 50% low.
     - The sizer counts the contacts as the extraction does, and the datasheet and this table state the silicon offset (about 0.8 LSB at the MSB, inside its range).
     - Measured on the extraction with wire resistance (``make extracted-rc``), read from Magic's raw network in build/extracted_rc/logs. The kit's sky130A.tech makes the whole head of a res_xhigh_po strip an xpc terminal region, and the device runs between the two regions, so the extraction puts no licon resistance at a head. The 152 Ω a cut that the tech file gives pc and xpc appears only at transistor gate contacts. From the terminal the extraction has the head's li1, its mcon grid and its met1 pad, for example 14.6 Ω of li1 from the terminal of a 0.35 µm bank strip to its first mcon row. The card's head resistance (188.2 / (weff + 1.41) Ω, about 67 Ω at 1.41 µm) therefore holds the licon contacts once, and the silicon offset from the heads is zero. An earlier reading of 37.7 Ω as the four licons of a 1.41 µm head was the joint of two MSB R_C2 strips, most of it two 32 µm met1 risers. The computed wiring counts the heads in the same way, with no licon at a head and its li1, mcon and met1 pad (README, Wiring of the trimmed elements). Test ``against_the_extraction_at_tt`` (tests/layout_wiring.rs) sets each trimmed element's computed wiring beside the extraction's at codes 128 and 0, within 8 Ω: on the 210 kΩ design 145.5 against 148.3 Ω (MSB), 159.9 against 162.6 Ω (MSB-1) and 174.8 against 177.6 Ω (MSB-2) at code 128. With the extraction's own sheet and cut values the two agree within 0.9 Ω (test ``geometry_against_the_extraction_with_its_own_values``), so the rest is the kit's values against Magic's technology file and the card's 30 °C. No datasheet exists yet to state the zero offset (``adc10:view:datasheet``).
   * - TR5
     - medium
     - A 20% wiring tolerance is 29 Ω at the MSB, 0.63 LSB or 3.5 trim steps, while the calibrate check allows one step and the Verilog-A check 0.1 LSB. A model built from the sizing without the wiring is about 17 steps off.
     - The calibrate module folds the extracted wire pieces into its network exactly, and the Verilog-A model takes the wiring from the extracted netlist.
     - The calibrate module's fold, in tests/calibrate_wires.rs: the folded network within 0.0002 LSB of ngspice on the netlist with wire resistance at tt, a star of three wires against its mesh by hand, and missing and garbled wire pieces refused. The calibration proof on that netlist (tests/calibrate_proof.rs), with the listed misses ``adc10:miss:trim-separation-rc`` and ``adc10:miss:sizer-wiring``. The Verilog-A model is not built yet (``adc10:view:verilog-a``).
