# cumin-ladder

cumin-ladder sizes and draws trimmed resistor DACs on the SKY130 1.8 V devices, with the 8 x 8 register file that holds their trim codes. You describe a converter as a typed Rust configuration (`configs/adc10.rs`). The generator `cumin` fits the kit's resistor mismatch and characterises its switches in ngspice, sizes every element from those figures, and writes the layout (GDS), the abstract (LEF) and the SPICE netlist of each cell from the sizing. The DAC is a hybrid binary/R-2R converter with one redundant element and sign-based trim, after the reference paper (Memristor-Assisted Background Calibration for SAR ADCs, Section III-D).

## Commands

| Command | What it does |
|---|---|
| `make` | builds the generator, runs the kit fits and the sizer, and writes every view that exists into `build/` |
| `make test` | runs the equation tests first, then every other test, then `signoff run` on each configuration, and prints the open items |

`make` runs these steps of `cumin` in order, each of which you can also run alone.

| Step | Writes | What it does |
|---|---|---|
| `cumin matching` | build/kit/matching.toml | ngspice Monte Carlo of res_xhigh_po at five geometries (tt_mm, seed 1, 1000 instances each), and the fitted relative-sigma coefficient |
| `cumin devices` | build/kit/devices.toml, build/kit/devices_switch.toml | on-resistance of one NMOS and one PMOS finger at the 0 V rail, mid-rail and the vdd rail, and the channel current of each finger held off with one terminal on a rail and the other 0.1 V and 0.4 V from it, at all 27 cases: the register-file bit cell's finger (W = 1 µm, L = 0.15 µm) and the DAC's switch finger (W = 2 µm, L = 0.15 µm) |
| `cumin size adc10` | build/adc10/sizing.toml, build/adc10/sizing_adc10.md | the sizer, and the study of the MSB trimmed alone |
| `cumin array adc10` | build/adc10/dac_adc10_array.* | the resistor array from the sizing |
| `cumin cells adc10` | build/adc10/dac_adc10_sw_* and _tg_* | the switch and trim gate cells |
| `cumin trim adc10` | build/adc10/dac_adc10_trim.* | the trim block |
| `cumin dac adc10` | build/adc10/dac_adc10.* | the whole DAC |

`cumin calibrate adc10 [--corner NAME] [--temp C] [--vdd V] [--sample N] [--netlist FILE] [--body-tc]` runs the calibration model on the extracted DAC at one corner of the specification (tt by default), at another temperature or supply of that corner if you give them, or on one Monte Carlo sample there, and writes `build/adc10/calibration_NAME.toml` (see Calibration model below). It reads the sign-off's capacitance-only netlist unless you name another with `--netlist`, such as `build/extracted_rc/dac_adc10.spice` with wire resistance. `make calibration` runs it at tt, slow and fast, and `make calibration-report` sets the model and the sizer beside the benches at every corner and case and copies the generated report into `doc/`, both on the netlist with wire resistance. `make calibration-proof` runs every case of the calibration proof on that netlist, the cases outside the CI budget included.

`make extracted-rc` extracts the DAC with wire resistance into `build/extracted_rc/`, which the sign-off's capacitance-only extraction leaves out; the effect of that wiring and why the sign-off does not hold it stand in the open items (row `adc10:case:wire-resistance`).

`make commit-views` copies the small views and the sizing report into `views/` and `doc/`, where sign-off compares them with a fresh build. `make ring-check` runs the guard ring check (scripts/ring_check.py, with KLayout's Python) on the drawn DAC: it passes only where every resistor body lies inside a closed P+ tap ring of at least the kit's minimum width that is contacted to met1 along its whole length.

`make test` is the test command that CI runs through `.ci/run`.

## CI time

CI may run on two cores, so each part of `make test` has a budget on two. The figures below come from one run of `.ci/run` on a clean clone of commit 06ca90f with an empty HOME, held to two cores (`taskset -c 0,1`). It ended green in 21 min 37 s of wall time, with 39.6 minutes of CPU time (2,201 s user and 173 s system).

| Part | Budget | Time |
|---|---|---|
| Build, kit fits and sizing (compiling, `cumin matching`, `cumin devices`, the sizer, the views, both extractions, compiling the tests) | 5 min | 116 s |
| Tests (`make test-unit`, 365 s), the listed misses and the ring check (97 s) | 10 min | 462 s |
| `signoff run signoff/dac_adc10.toml`: lock, rebuilt views and LEF | | 1 s |
| the same run: DRC, LVS and extraction, 12 cells | | 7 to 9 s each, run together |
| the same run: spec (27 cases of both benches and the array, 120 Monte Carlo samples) | | 452 s |
| the same run: faults (8 planted faults, 5 of them on the rows at tt) | | 156 s |
| `signoff run signoff/dac_adc10.toml` in all | 30 min | 608 s |
| `signoff run signoff/regfile_8x8.toml` | 10 min | 111 s |
| Whole CI | 60 min | 1,297 s |

The cost of a sign-off run is the load of the models and the netlist plus its operating points. The table gives single runs of the sign-off's own decks, each on one core beside that CI run, on the capacitance-only netlist that the sign-off simulates (c) and on the netlist with wire resistance from `make extracted-rc` (rc, 8,920 wire resistors). The load is timed as a run of one operating point.

| Run | Points (c, rc) | c | rc | Load (c, rc) | Per point (c, rc) |
|---|---|---|---|---|---|
| linearity, tt, 27 °C, 1.8 V | 23, 25 | 4.1 s | 12.6 s | 1.2 s, 2.3 s | 0.13 s, 0.43 s |
| linearity, fast, −40 °C, 1.98 V (the slowest case) | 23, 25 | 4.9 s | 19.0 s | 1.9 s, 4.0 s | 0.14 s, 0.62 s |
| linearity, Monte Carlo sample 1 at tt (codes farthest from mid-code) | 25, 26 | 3.9 s | 16.2 s | 1.2 s, 2.3 s | 0.11 s, 0.56 s |
| linearity, Monte Carlo sample 22 at slow (the most points) | 29, 24 | 4.2 s | 13.0 s | 1.2 s, 2.3 s (taken at tt) | 0.11 s, 0.47 s |
| trim, tt, 27 °C, 1.8 V | 87, 87 | 8.1 s | 38.7 s | 1.2 s, 2.3 s | 0.08 s, 0.42 s |
| trim, fast, −40 °C, 1.98 V | 87, 87 | 15.2 s | 57.1 s | 1.9 s, 4.0 s | 0.15 s, 0.62 s |
| trim, Monte Carlo sample 1 at tt | 87, 87 | 8.7 s | 38.9 s | 1.2 s, 2.3 s | 0.09 s, 0.42 s |

On the rc netlist a point costs more than the plan's 0.3 s (open item `adc10:bench:time-budget`). Its matrix has 5,958 equations against 2,968, and below 0 °C every point starts by source stepping, with about three times the Newton iterations of a point at 27 °C.

A test binary runs its tests on both cores, and the longest are array_rw_bench (81 s), calibrate_proof (99 s), linearity_bench (76 s) and trim_bench (61 s). The calibrate_proof figure is that of the proof on the capacitance-only netlist. On the netlist with wire resistance, run alone under `taskset -c 0,1` on commit 759735c, its two gating cases took 112 s and its two listed misses in CI 84 s, and all twelve cases (`make calibration-proof`) took 612 s.

## What you need

| Tool | Use |
|---|---|
| Rust (cargo) | the generator and its tests |
| ngspice 45 | simulations of the kit's devices |
| Magic, Netgen, KLayout | used by `signoff` for DRC, LVS and extraction |
| KLayout's Python module (`$PYTHON_EXE`) | the ring check |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models and rules; nothing else is read from outside |

`signoff` is the sign-off tool that this project needs. Each configuration in `signoff/` is judged by `signoff run signoff/NAME.toml`, and a configuration is signed off only when the last line of that run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists everything not yet built or met.

## Cells

| Cell | State | Views |
|---|---|---|
| `dac_adc10` | drawn, DRC, LVS and extraction in sign-off; linearity and trim benches at 27 cases, linearity in Monte Carlo | GDS, LEF, SPICE |
| `dac_adc10_array` | drawn, DRC, LVS and extraction in sign-off | GDS, LEF, SPICE |
| `dac_adc10_trim` | drawn, DRC, LVS and extraction in sign-off | GDS, LEF, SPICE |
| `dac_adc10_sw_*` (5 cells), `dac_adc10_tg_*` (8 cells) | drawn, DRC, LVS and extraction in sign-off | GDS, LEF, SPICE |
| `regfile_cell`, `regfile_cell_tap` | drawn, DRC, LVS and extraction in sign-off | GDS, LEF, SPICE |
| `regfile_array` | drawn, DRC, LVS and extraction in sign-off; array bench at five corners | GDS, LEF, SPICE |
| `regfile_8x8` (periphery) | not built yet | none |

### dac_adc10

The DAC holds the resistor array, the trim block and 36 instances of the switch and trim gate cells. From left to right it has a column of the switches of the ladder legs, the termination, the redundant element and MSB-3, a routing channel, the array, the trim block, a second channel, and a column of the three trimmed elements' switches and the 24 trim gates. The channels carry one met3 lane a net, reached on met2 from one side and on met4 from the other, and met4 trunks below the blocks carry the supplies and VG across.

| Port | Direction | Description |
|---|---|---|
| D0 to D10 | input | DAC code; D10 is the MSB, D6 the redundant element, D5 to D0 the ladder |
| TM0_0 to TM0_7 | input | trim code of MSB-2, bit 0 first; 1 turns a bank branch on |
| TM1_0 to TM1_7 | input | trim code of MSB-1 |
| TM2_0 to TM2_7 | input | trim code of the MSB |
| VREFP, VREFN | supply | references of the element switches. VREFP is driven at VDD and VREFN at VSS. |
| VG | inout | summing node, held by the virtual ground |
| VDD, VSS | supply | switch drivers, trim gates and the guard rings |

VREFP must never be held above VDD. The PMOS switches and trim gates have their n-wells and off-gate level at VDD, so with VREFP at 1.8 V and VDD at 1.62 V the trim step and reference current rows fail at 125 °C.

D and TM pins are met2 at the left and right edges. The supplies and VG are met4 trunks along the bottom.

Two benches measure the extracted DAC, each with one copy of it, ideal references (VREFP at vdd, VREFN at 0 V) and an ideal source holding VG at vdd/2. Because VG is held, each element's current depends only on its own code bit and trim word, so both benches measure by superposition, and each operating point is an `op` of the one copy with its code and trim sources changed by `alter`. Below 0 C both benches start each operating point by source stepping, where Newton iteration from the zero start overflows on the extracted netlist.

`benches/linearity.sp` takes 12 operating points at mid-code trim (every bit low, D8, D9, D10, D6, D7 and each ladder leg alone), then runs the sign-based trim loop of the reference paper for MSB-2, MSB-1 and the MSB in turn, each compared with the elements below it and the redundant one. Each loop starts on a code computed from the element's mid-code current and its bank's step table (`build/adc10/trim_table.inc`, which `cumin size` writes with the sizing), with one operating point at the first guess to scale the table. It then takes one operating point a step, the element alone at the trial code, whose swing it estimates from the change of the current drawn from VREFP, steps by one towards the target and stops where the comparison flips. There one operating point with every bit low gives the exact swing, and the loop walks on if the exact comparison has not flipped. It flags saturation at code 0 or 255, and a saturated element ends the calibration, with the elements above it left at mid-code and pass = 0. Last come the carry codes 127, 255, 511 and 767 at the final trims. The bench prints `dnl_max_lsb` and `inl_max_lsb` over the 1024 codes with D6 clear (endpoint fit), `dnl_untrimmed_lsb` at mid-code trims, `pass`, the converged codes, `superposition_err_lsb` (the largest difference of the four carry codes from their superposed values) and `op_points`. `iref_max_ua` is the largest current from VREFP over all 2048 codes: the binary elements' currents add to the ladder's, and the ladder's is the sum of its legs' currents alone, less a term for each pair of high legs whose shape is that of an ideal ladder and whose scale meets the ladder at code 63. Test `iref_hand_check` in tests/linearity_bench.rs sets it beside the 64 ladder codes simulated directly.

`benches/trim.sp` sweeps each trimmed element's own weight against its trim code in LSB of the ladder of the same run, at 28 codes that hold both ends and every carry. At each code it takes D10, D9 and D8 each alone with all three words at that code, and separates the three swings with the current drawn from VREFP, which carries each element's high-state current, to within one constant of the run that two operating points with every bit low (at codes 0 and 255) fix and check. It prints `range_down_lsb`, `range_up_lsb` and `step_max_lsb` for the MSB and the same figures under `msb1_` and `msb2_` names, `separation_err_lsb` and `op_points`. Over all 256 codes, the calibration model puts every bank's largest step on one of the bench's 17 adjacent pairs and finds every bank rising, at each of the 27 cases (test `trim_steps_and_falls_at_every_case` in tests/calibrate.rs).

The element switch `dac_adc10_sw_*` connects its OUT to VREFP through a PMOS when D = 1 and to VREFN through an NMOS when D = 0, from one inverter. Its fingers (W = 2 µm, L = 0.15 µm each) follow the sizing, so that each switch has the same share of its element. The termination uses the leg's switch with D on VSS, which keeps its NMOS on. The trim gate `dac_adc10_tg_NxP` is a transmission gate of N NMOS and P PMOS fingers that conducts between A and B when T = 1.

`dac_adc10_trim` holds R_C1, R_C2 and the bank strings of the three trimmed elements as res_xhigh_po strips in rows, inside a P+ ring of its own. Its ports are VG, S_msb, S_msb1 and S_msb2 (the switched end of each element, where R_C2 and the bank gates meet) and B_msb_0 to B_msb2_7 (the string end of each bank branch, towards its gate).

### Calibration model

`cumin calibrate` is the generator's own model of the trimmed DAC, built from an extracted netlist: the one that `signoff extract signoff/dac_adc10.toml dac_adc10` writes with capacitance only (`build/extracted/dac_adc10.spice`), or the one with wire resistance from `make extracted-rc` (`build/extracted_rc/dac_adc10.spice`), which the calibration report and its proof use. It refuses a netlist that is missing, truncated or garbled, or whose count of each device kind differs from the schematic's. It also refuses a wire piece without a positive value, a net whose pieces no wire joins into one (a missing piece), an element end that no other strip or switch reaches, and wire pieces that join two ports.

| Part | Taken from |
|---|---|
| strips | drawn length and the kit's res_xhigh_po card at the case's resistor corner, with the body's voltage terms at its own bias and the heads' temperature coefficient; the body's coefficient only with `--body-tc`, because ngspice 45 applies none |
| switches and trim gates that are on | an ngspice sweep of one device of each geometry at the case, conductance against the channel's voltage |
| transistors that are off | an ngspice sweep of the subthreshold current against the channel's voltage and drop |
| a Monte Carlo sample (`--sample N`) | two operating points of one copy of the DAC with that seed, for every strip and every on transistor |
| gate levels | the code and trim inputs through the inverters of the netlist |

Wire pieces are linear, so the model folds them into the network exactly. A net whose pieces the wires join only to gates, bodies, substrates or the logic carries no current in the model and becomes one net. The other wires stay, with each port's own net held and its other pieces free, so a wire that reaches VREFP, VG, VDD, VSS or VREFN keeps its resistance to the port. Nodes that only wires reach are eliminated by star-mesh folding where that adds no more links than it removes. Folding the rest would join every terminal of a supply or S trunk to every other, so the sparse solve eliminates them instead, in the same fill-reducing order.

| Netlist with wire resistance, tt | Figure |
|---|---|
| wire pieces, and those that carry current | 8,920, 2,357 |
| wire-only nodes folded, and left to the sparse solve | 286, 206 |
| parts that reach VG or VREFP, their nodes, the largest | 2, 1,236, 1,042 |
| building the network | about 0.02 s |
| one operating point | 0.1 to 0.3 ms |
| the loop and every figure (about 1,200 operating points) | about 0.4 s |
| largest difference from ngspice on the same netlist, output and element weights | 0.0002 LSB |

The network is solved nodally, each part by a sparse L D L^T factor whose order is found once, and the sign-based loop of the linearity bench runs on it: MSB-2, MSB-1 and the MSB in turn, each compared at the same trial trim code against the elements below it and the redundant one, from mid-code, stopping at the flip, at code 0 or 255 with a saturation flag, or after 256 steps. The model then gives the converged codes, DNL and INL as the linearity bench takes them, the untrimmed DNL, the reference current, and each element's trim range and step both at the trim bench's 28 codes and over all 256. Last, ngspice simulates the seven major carries (127 to 128 up to 895 to 896) at the converged trims, and each step is printed beside its prediction.

`cumin calibrate adc10 --report tests/cases/calibration` runs the model, the carry run and both benches (the linearity bench with every loop started at mid-code, as the model's loop starts) at the three corners and at each case file of that folder (a corner at another temperature or supply, a sample, or strips drawn longer or shorter), and writes `build/adc10/calibration_adc10.md`, committed as `doc/calibration_adc10.md`. A case agrees when each converged code is within one code of the bench's, DNL and INL within 0.1 LSB, every trim step within 10%, and every carry within 0.1 LSB of ngspice. The report also sets the sizer's own predictions beside the benches at the drawn corners. It runs on the netlist with wire resistance, where the model's carries lie within 0.0062 LSB of ngspice at every case.

`tests/calibrate_proof.rs` runs the cases again on the same netlist and checks their rows of the committed report. Two cases fit the CI budget as gating tests, and two more run there as listed misses. The other eight are listed misses outside the budget, which only `make calibration-proof` runs.

| Cases | In CI | State |
|---|---|---|
| sample_38_tt, sample_8_slow | gating | agree |
| tt, fast_hot | `make listed-misses` | listed misses `adc10:miss:trim-separation-rc`, `adc10:miss:sizer-wiring` (both) and `adc10:miss:sizer-leakage` (fast_hot) |
| slow, fast, tt_hot, msb_long, redundant_short, leg_long, out_of_range, sample_3_fast | no | listed miss `adc10:miss:trim-separation-rc`, with `adc10:miss:sizer-wiring` at slow, fast and tt_hot and `adc10:miss:sizer-leakage` at tt_hot |

The trim bench separates the three swings with the current drawn from VREFP, which the wiring that the elements share upsets by about 0.085 LSB, so it prints monotonic = 0 where the model's weights rise, and at the fast corner its steps move too. The sizer holds no wiring yet.

### Wiring of the trimmed elements

The generator computes the wire resistance in series with each trimmed element from the shapes that `cumin dac` draws, as the extraction with wire resistance counts it and as `calibrate::wiring::series` measures it there: the element from the VREFP side of its switch fingers to port VG with its wires, less the same with every net tied. `layout::wiring::Wiring::of_design(spec, design)` draws the DAC and builds the network of each element, and `series(element, code, parts, wires, temp_c)` or `at_case(model, wires, code)` solves it at one case. The first takes about 0.04 s and each solve about 1 ms, so the sizer can call it on every candidate.

| Part | Counted as |
|---|---|
| li1 and metal | each net's shapes on a layer merged and cut into maximal horizontal strips, as Magic keeps them; between two points of a strip, the sheet resistance times dx / height + dy / width |
| mcon and vias | the cuts of one layer and net within two cut widths of each other are one cluster, one cut's value over their count at the cluster's middle |
| diffusion and its licon | the diffusion from the middle of the gate's edge to the contact column, and the column's licon cuts in parallel |
| strip heads | no licon, because the head is the device's terminal and the card's head term holds its resistance; the li1, mcon and met1 pad count |
| VG | at the centre of its pin, where the extraction puts the port |

Each layer takes its value from the kit's interconnect card (`kit::WireCard`) at the resistor corner, times its own factor 1 + tc1 dT + tc2 dT² about the card's 30 °C. The P-diffusion contact is not in the kit's continuous card, so its value comes from the kit's older corner file whose N-diffusion contact agrees with the card. Each result also gives every layer's part of the wiring, by the power that layer takes.

At tt, 27 °C, the computed wiring is 1.8 to 2.7 Ω below the extraction's (tests/layout_wiring.rs, within 8 Ω). With the extraction's own sheet and cut values at every layer the two agree within 0.7 Ω. The rest comes from the kit's values, which are up to 4% lower than those in Magic's technology file, and from the temperature, since the extraction holds each layer at its card value.

### dac_adc10_array

The array holds every untrimmed resistor of adc10 as identical res_xhigh_po strips, w = 1.41 um, drawn side by side in one row. The sizer chooses the unit resistance R_u (210 kohm for adc10, see the sizing report), and the unit length is computed from the kit's model card in `$PDK_ROOT` so that one unit is R_u at the typical corner, heads included.

| Element | Code bit | Units | Value |
|---|---|---|---|
| MSB-3 | D7 | 2 in series, 2 in parallel | R_u |
| redundant | D6 | 2 in series, 2 in parallel | R_u |
| ladder legs | D5 to D0 | 2 in series each | 2 R_u |
| ladder series units | | 1 each, 5 in all | R_u |
| termination | | 2 in series | 2 R_u |

The 27 units are placed about the centre of the row. Every element of two or more units has its centroid exactly at the centre, and the five single series units take the five middle places. Two dummy strips at each end have both terminals on VSS. A closed P+ tap ring on li1 and met1 surrounds the row and its routing channels and carries VSS.

| Port | Description |
|---|---|
| VG | summing node, held by the virtual ground |
| LEG0 to LEG5 | switched ends of the ladder legs (LEG5 weighs 32 LSB) |
| TERM | end of the ladder termination, to VREFN through its always-on switch |
| EL7 | switched end of MSB-3 |
| EL6 | switched end of the redundant element |
| VSS | tap ring and dummies |

Ports other than VSS are met2 tracks that reach the left edge of the cell. VSS is the ring's met1.

The array has its own testbench, `benches/array.sp`, which sign-off runs on the extracted netlist at every corner, temperature and supply of the specification. It holds one copy of the array, because the kit draws the mismatch of every resistor instance, and takes one operating point after another with VG held at mid-rail: a baseline with every port low, then each element alone at vdd. It prints the largest systematic weight error (`weight_err_lsb`, row `array_weight`), the unit resistance (`unit_kohm`, stretch row `array_unit`, within 5% of the sized unit), the LSB current of the same run and the signed weight error of EL7 (`el7_err_lsb`, for Monte Carlo runs).

### regfile_array

The trim words are held in an 8 x 8 array of 8T cells under the kit's logic rules, with words 0 to 2 built from the tapped cell. A cell stores Q in a cross-coupled inverter pair, is written through two NMOS from WBL and WBLB while WWL is high, and is read through a two-NMOS stack that discharges the precharged RBL when RWL is high and Q = 1, so a read never disturbs Q. The tapped cell adds an inverter from QB, so TQ = Q. A replica column of eight cells that always store 1 discharges RBL_R whenever a read word line rises, for the strobe timing of the periphery.

| Port | Direction | Description |
|---|---|---|
| WWL0 to WWL7 | input | write word lines, met1 at the left edge |
| RWL0 to RWL7 | input | read word lines, met1 at the left edge |
| WBL0 to WBL7, WBLB0 to WBLB7 | inout | write bit lines of each bit, met2 at the bottom |
| RBL0 to RBL7 | output | read bit lines, discharged on a read of 1 |
| RBL_R | output | replica read bit line |
| TQ0_0 to TQ2_7 | output | static value of bit i of words 0 to 2, to TM0 to TM2 of the DAC |
| VDD, VSS | supply | |

The cell ports are WWL RWL WBL WBLB RBL VDD VSS, with TQ before VDD in the tapped cell. `benches/array_rw.sp` writes an inverse checkerboard, a checkerboard and the inverse again into one copy of the array, reads every word back against vdd/2 at the end of a 1 ns window with 10 fF on every line, and compares all 24 TQ bits after every write. It prints the error count (row `array_errors`, at most 0 at the five corners tt, slow, fast, sf and fs), the least read swing (stretch row `array_swing`), the slowest write and the replica's discharge time. The decoders, drivers, precharge, timing and latches are not built yet.

## Sizing

The sizer sizes the whole DAC for each unit resistance of its search and keeps the design of least area among those that meet the reference current, the MSB trim range and step at all 27 cases, and a modelled chance of at least 99% that 38 of 40 mismatch samples meet DNL and INL after trim at every case. For each unit value it sizes the switches from 2 µm fingers, at most 0.2% of their element at the worst case, the trimmed elements (R_C1, R_C2 and an 8-branch trim bank with its transmission gates at the switched end) and the area. Each candidate is drawn as `cumin dac` draws it, and each trimmed element takes the wiring of that drawing (Wiring of the trimmed elements) in series, by layer: R_C1 is drawn shorter by it at tt, 27 °C, 1.8 V, and at every case each layer's part takes its corner value and its own temperature coefficients from the kit's interconnect card, so that the trim range is sized with the wiring's drift. The candidate is drawn and sized again until its drawn wiring lies within one trim step of the wiring it was sized with (`sizer::WIRING_PASSES` passes at most), and it keeps the wiring of its own drawing. The extracted netlist and ngspice hold the wiring at one value at every case, so the figures without the cards' coefficients hold it there too. doc/sizing_adc10.md gives every figure and the case that sets it, the weight Monte Carlo, the area estimate and the study of the MSB trimmed alone. Figures there include the card's body temperature coefficient, which ngspice 45 does not apply, and the report gives the worst figures both with it and as ngspice shows them. Each off branch of a bank conducts the subthreshold current of its gate, in series with its string, and at 125 °C that current raises the carries (most at 63 to 64). The sizer takes each finger's current from `cumin devices` at drops of 0.1 and 0.4 V from the rail and draws the curve I(v) = I0 exp(a v) (1 − exp(−v q / kT)) through the two figures, so the current saturates within a few kT/q and then grows slowly with the drop. Each off branch is taken on its tangent at the voltage across the bank at mid-code (about 0.34 V for the MSB, 0.14 V for MSB-1 and 0.09 V for MSB-2 at 1.8 V), which keeps every code of an element in closed form; over all 256 codes the tangent stays within 0.005 LSB of the exact solution of the bank (test `leakage_tangent_against_the_exact_bank` in tests/sizer_checks.rs). Because an off gate leaks in proportion to its fingers, each side of a gate has the fewest fingers that hold it within 1% of its branch at every case. On the drawn DAC the sizer's largest MSB step and its steps at 63 to 64 and 127 to 128 agree with the trim bench and with operating points of the extracted DAC within 1.2% at fast, 125 °C, 1.62 V and at tt, 27 °C, 1.8 V (test `sizer_steps_against_the_bench` in tests/trim_bench.rs). A bank branch is widened until every carry step stays within the step limit at 4 sigma of bank mismatch and its one-sigma mismatch is at most its own step, so that the linearity bench's loop, which scales the step table by one operating point, lands within a few codes of its flip.

## Files

| Path | Contents |
|---|---|
| `src/` | the generator: spec, corners and limits, equations, kit card reader, ngspice runs, matching fit, device table, sizer, calibration model, rules, layout and its writers |
| `configs/` | configurations as Rust code |
| `benches/` | ngspice testbenches, and `benches/study/` for design studies |
| `signoff/` | sign-off configurations, the locked limits copied from the specification, and `pending` |
| `views/` | small generated views that sign-off compares with a fresh build (`make commit-views` refreshes them) |
| `scripts/` | the ring check and the script that draws its test layouts |
| `tests/` | Rust tests of the equations, the kit card, the matching fit, the device table, the sizer and its cases (`tests/cases/`), the cells, the ring check, the array and its bench, the benches of the DAC, and the calibration model and its cases; planted faults in `tests/faults/` |
| `doc/` | the design review table, and the generated sizing and calibration reports |

GDS files, waveforms and extraction output are written under `build/` and never committed.
