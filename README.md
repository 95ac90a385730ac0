# cumin-ladder

cumin-ladder sizes and draws trimmed resistor DACs on the SKY130 1.8 V devices, with the 8 x 8 register file that holds their trim codes. You describe a converter as a typed Rust configuration (`configs/adc10.rs`), and the generator `cumin` writes the layout (GDS), the abstract (LEF) and the SPICE netlist of each cell from it. The DAC is a hybrid binary/R-2R converter with one redundant element and sign-based trim, after the reference paper (Memristor-Assisted Background Calibration for SAR ADCs, Section III-D).

## Commands

| Command | What it does |
|---|---|
| `make` | builds the generator and writes every view that exists into `build/` |
| `make test` | runs the equation tests first, then every other test, then `signoff run` on each configuration, and prints the open items |

`make test` is the test command that CI runs through `.ci/run`.

## What you need

| Tool | Use |
|---|---|
| Rust (cargo) | the generator and its tests |
| ngspice 45 | simulations of the kit's devices |
| Magic, Netgen, KLayout | used by `signoff` for DRC, LVS and extraction |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models and rules; nothing else is read from outside |

`signoff` is the sign-off tool that this project needs. Each configuration in `signoff/` is judged by `signoff run signoff/NAME.toml`, and a configuration is signed off only when the last line of that run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists everything not yet built or met.

## Cells

| Cell | State | Views |
|---|---|---|
| `dac_adc10_array` | drawn, DRC, LVS and extraction in sign-off | GDS, LEF, SPICE |
| `dac_adc10` | not drawn yet | none |
| register file | not built yet | none |

### dac_adc10_array

The array holds every untrimmed resistor of adc10 as identical res_xhigh_po strips, w = 1.41 um, drawn side by side in one row. The unit length is computed from the kit's model card in `$PDK_ROOT` so that one unit is R_u = 200 kohm at the typical corner, heads included.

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

The array has its own testbench, `benches/array.sp`, which sign-off runs on the extracted netlist at every corner, temperature and supply of the specification. It drives each element from ideal references with VG held at mid-rail and prints the largest systematic weight error (`weight_err_lsb`, row `array_weight`), the unit resistance (`unit_kohm`, stretch row `array_unit`) and the LSB current of the same run.

## Files

| Path | Contents |
|---|---|
| `src/` | the generator: spec, equations, kit card reader, rules, layout and its writers |
| `configs/` | configurations as Rust code |
| `benches/` | ngspice testbenches, and `benches/study/` for design studies |
| `signoff/` | sign-off configurations, the locked limits copied from the specification, and `pending` |
| `views/` | small generated views that sign-off compares with a fresh build (`make commit-views` refreshes them) |
| `tests/` | Rust tests of the equations, the kit card, the array and its bench |
| `doc/` | the design review table |

GDS files, waveforms and extraction output are written under `build/` and never committed.
