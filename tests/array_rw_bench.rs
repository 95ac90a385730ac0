// Register-file array write and read bench

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use cumin_ladder::ngspice;

const VDD: f64 = 1.8;
const SEED: u64 = 1;

const FIGURE_NAMES: [&str; 8] = [
    "errors",
    "read_count",
    "tq_count",
    "write_count",
    "rbl_swing_min_v",
    "rbl_droop_max_v",
    "write_time_max_ns",
    "replica_discharge_ns",
];

const COLUMN_NAMES: [&str; 5] =
    ["column_replica_ns", "column_swing_v", "column_droop_v", "column_write_one_ns", "column_write_zero_ns"];

// Rounds of the bench, and the words that carry TQ outputs
const ROUNDS: usize = 3;
const WORDS: usize = 8;
const BITS: usize = 8;
const TAPPED_WORDS: usize = 3;

// Series resistors of the weak read cells, either side of the vdd/2 threshold
// At tt, 1.8 V, 125 kohm leaves a swing of about 0.84 V at the end of the window
// and 95 kohm about 1.0 V.
const READ_BELOW_OHM: &str = "125k";
const READ_ABOVE_OHM: &str = "95k";

// Slow cell: longer write access and a leak across the lower read device
const SLOW_ACCESS_L: &str = "0.45";
const LEAK_OHM: &str = "300k";

// Weak replica cell
const REPLICA_OHM: &str = "20k";

#[derive(Clone, Debug, PartialEq)]
struct Figures {
    errors: f64,
    read_count: f64,
    tq_count: f64,
    write_count: f64,
    rbl_swing_min_v: f64,
    rbl_droop_max_v: f64,
    write_time_max_ns: f64,
    replica_discharge_ns: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let v = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures {
        errors: v[0],
        read_count: v[1],
        tq_count: v[2],
        write_count: v[3],
        rbl_swing_min_v: v[4],
        rbl_droop_max_v: v[5],
        write_time_max_ns: v[6],
        replica_discharge_ns: v[7],
    })
}

fn describe(f: &Figures) -> String {
    format!(
        "errors {}, reads {}, TQ checks {}, writes {}, swing min {:.4} V, droop max {:.4} V, \
         write max {:.4} ns, replica {:.4} ns",
        f.errors,
        f.read_count,
        f.tq_count,
        f.write_count,
        f.rbl_swing_min_v,
        f.rbl_droop_max_v,
        f.write_time_max_ns,
        f.replica_discharge_ns
    )
}

fn progress(case: &str, message: &str) {
    // Write to stderr directly; the harness holds print! output until a test fails.
    let _ = writeln!(std::io::stderr().lock(), "array_rw_bench {case}: {message}");
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run_folder(case: &str) -> PathBuf {
    common::run_folder("array_rw_bench", case)
}

fn read(path: &str) -> String {
    fs::read_to_string(root().join(path)).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
}

// Generated netlists
struct Netlists {
    cell: String,
    tap: String,
    array: String,
}

fn netlists() -> Netlists {
    let built = |name: &str| {
        let path = root().join("build/adc10").join(name);
        fs::read_to_string(&path).unwrap_or_else(|_| panic!("{} is missing; run `make` first", path.display()))
    };
    Netlists {
        cell: built("regfile_cell.spice"),
        tap: built("regfile_cell_tap.spice"),
        array: built("regfile_array.spice"),
    }
}

impl Netlists {
    fn hierarchical(&self) -> String {
        format!("{}{}{}", self.cell, self.tap, self.array)
    }
}

// Deck composition
// The header follows the title: the kit's tt models, the supply and the temperature.
fn compose(deck_path: &str, cells: &str) -> String {
    let deck = read(deck_path);
    let (title, body) = deck.split_once('\n').unwrap_or_else(|| panic!("{deck_path} has no body"));
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let lib = ngspice::kit_section(&pdk_root, "tt").expect("no model library in the kit");
    format!("{title}\n{lib}\n.param vdd={VDD}\n.temp 27\n{cells}\n{body}")
}

// Lines by which ngspice reports a failure
// The shared runner takes any line that starts with "error" for an ngspice
// error, which would refuse the bench's own "errors = N" figure, so the bench
// runs through this runner with the kit's spinit, one thread and a fixed seed.
fn is_failure_line(line: &str) -> bool {
    let text = line.trim().to_ascii_lowercase();
    text.starts_with("error:")
        || text.starts_with("error ")
        || text.contains("fatal error")
        || text.starts_with("simulation interrupted")
        || text.ends_with("failed!")
}

fn simulate(case: &str, deck: &str) -> Result<String, String> {
    let folder = run_folder(case);
    let pdk_root = ngspice::pdk_root().map_err(|error| error.to_string())?;
    let spinit = pdk_root.join("sky130A/libs.tech/combined/spinit");
    let mut init =
        fs::read_to_string(&spinit).map_err(|error| format!("cannot read {}: {error}", spinit.display()))?;
    init.push_str(&format!("set num_threads=1\nset rndseed={SEED}\n"));
    fs::write(folder.join(".spiceinit"), init).map_err(|error| error.to_string())?;
    fs::write(folder.join("deck.sp"), deck).map_err(|error| error.to_string())?;

    let result = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .output()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    let stdout = String::from_utf8_lossy(&result.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&result.stderr).into_owned();
    fs::write(folder.join("run.out"), &stdout).map_err(|error| error.to_string())?;
    fs::write(folder.join("run.err"), &stderr).map_err(|error| error.to_string())?;
    if !result.status.success() {
        return Err(format!("ngspice exit {} in {}", result.status, folder.display()));
    }
    if let Some(line) = stdout.lines().chain(stderr.lines()).find(|line| is_failure_line(line)) {
        return Err(format!("ngspice: {} (in {})", line.trim(), folder.display()));
    }
    Ok(stdout)
}

fn run_bench(case: &str, cells: &str) -> Figures {
    progress(case, "running benches/array_rw.sp");
    let output = simulate(case, &compose("benches/array_rw.sp", cells)).unwrap_or_else(|error| panic!("{case}: {error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &describe(&figures));
    figures
}

// Nominal run on the hierarchical schematic, shared by the tests
fn nominal() -> &'static Figures {
    static NOMINAL: OnceLock<Figures> = OnceLock::new();
    NOMINAL.get_or_init(|| run_bench("nominal", &netlists().hierarchical()))
}

// Stored bit of a word in a round, as the bench writes it
fn stored(round: usize, word: usize, bit: usize) -> usize {
    (word + bit + round + 1) % 2
}

// Hand counts of the bench's checks
fn reads_of_one(word: usize, bit: usize) -> usize {
    (0..ROUNDS).filter(|&round| stored(round, word, bit) == 1).count()
}

// TQ bits of a tapped word are compared after every write, except in round 0
// before that word has been written.
fn tq_checks_of(tapped_word: usize) -> usize {
    (0..ROUNDS)
        .map(|round| (0..WORDS).filter(|&written| round > 0 || tapped_word <= written).count())
        .sum()
}

// Netlist edits
// Renames a cell's subcircuit, replaces each given text exactly once and adds
// lines before its .ends.
fn variant(text: &str, cell: &str, name: &str, replaced: &[(&str, &str)], added: &[String]) -> String {
    let mut edited = text
        .replace(&format!(".subckt {cell} "), &format!(".subckt {name} "))
        .replace(&format!(".ends {cell}"), &format!(".ends {name}"));
    assert!(edited.contains(&format!(".subckt {name} ")), "{cell} has no .subckt line");
    for (old, new) in replaced {
        assert_eq!(edited.matches(old).count(), 1, "{old:?} must appear once in {cell}");
        edited = edited.replace(old, new);
    }
    let ends = format!(".ends {name}");
    let lines: String = added.iter().map(|line| format!("{line}\n")).collect();
    edited.replace(&ends, &format!("{lines}{ends}"))
}

// Replaces the text of exactly one instance line of the array
fn edit_instance(array: &str, instance: &str, old: &str, new: &str) -> String {
    let mut found = 0;
    let mut edited = String::new();
    for line in array.lines() {
        if line.split_whitespace().next() == Some(instance) {
            assert_eq!(line.matches(old).count(), 1, "{old:?} must appear once in {line:?}");
            edited += &format!("{}\n", line.replace(old, new));
            found += 1;
        } else {
            edited += &format!("{line}\n");
        }
    }
    assert_eq!(found, 1, "{instance} must appear once in the array");
    edited
}

// Points an instance of the array at another cell
fn retarget(array: &str, instance: &str, cell: &str) -> String {
    let line = array
        .lines()
        .find(|line| line.split_whitespace().next() == Some(instance))
        .unwrap_or_else(|| panic!("no {instance} in the array"));
    let current = line.split_whitespace().last().expect("empty instance line");
    edit_instance(array, instance, &format!(" {current}"), &format!(" {cell}"))
}

fn weak_read(text: &str, cell: &str, name: &str, ohm: &str) -> String {
    variant(
        text,
        cell,
        name,
        &[("Xrd_top_0 RBL RWL RX VSS", "Xrd_top_0 RBL_SLOW RWL RX VSS")],
        &[format!("Rread_slow RBL RBL_SLOW {ohm}")],
    )
}

fn slow_cell(text: &str, cell: &str, name: &str) -> String {
    variant(
        text,
        cell,
        name,
        &[
            ("Xax_q_0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", &format!("Xax_q_0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=1 l={SLOW_ACCESS_L}")),
            ("Xax_qb_0 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", &format!("Xax_qb_0 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=1 l={SLOW_ACCESS_L}")),
        ],
        &[format!("Rleak RX VSS {LEAK_OHM}")],
    )
}

// Case 1: hierarchical schematic at tt
#[test]
fn schematic_at_tt() {
    let figures = nominal();
    let tq_hand: usize = (0..TAPPED_WORDS).map(tq_checks_of).sum::<usize>() * BITS;
    progress("nominal", &format!("hand counts: {} reads, {tq_hand} TQ checks, {} writes", ROUNDS * WORDS * BITS, 2 * WORDS * BITS));

    assert_eq!(figures.errors, 0.0, "{figures:?}");
    assert_eq!(tq_hand, 552);
    assert_eq!(figures.read_count, (ROUNDS * WORDS * BITS) as f64);
    assert_eq!(figures.tq_count, tq_hand as f64);
    assert_eq!(figures.write_count, (2 * WORDS * BITS) as f64);

    // Check that the figures are physical
    assert!(figures.rbl_swing_min_v > 0.95 * VDD && figures.rbl_swing_min_v < VDD + 0.01, "{figures:?}");
    assert!(figures.rbl_droop_max_v > 0.0 && figures.rbl_droop_max_v < 0.1, "{figures:?}");
    assert!(figures.write_time_max_ns > 0.01 && figures.write_time_max_ns < 0.5, "{figures:?}");
    assert!(figures.replica_discharge_ns > 0.01 && figures.replica_discharge_ns < 0.5, "{figures:?}");
}

// Case 2: second simulation of single columns
#[test]
fn columns_agree_with_the_bench() {
    let case = "columns";
    let netlists = netlists();
    let deck = compose("tests/cases/array_rw/column.sp", &format!("{}{}", netlists.cell, netlists.tap));
    progress(case, "running tests/cases/array_rw/column.sp");
    let output = simulate(case, &deck).unwrap_or_else(|error| panic!("{case}: {error}"));
    let column = common::parse_figures(&output, &COLUMN_NAMES).unwrap_or_else(|error| panic!("{case}: {error}"));
    let write_ns = column[3].max(column[4]);
    progress(
        case,
        &format!(
            "replica {:.4} ns, swing {:.4} V, droop {:.4} V, write 1 in {:.4} ns and 0 in {:.4} ns",
            column[0], column[1], column[2], column[3], column[4]
        ),
    );

    let bench = nominal();
    let relative = |bench: f64, column: f64| (bench / column - 1.0).abs();
    assert!(relative(bench.replica_discharge_ns, column[0]) < 0.05, "replica {} against {}", bench.replica_discharge_ns, column[0]);
    assert!((bench.rbl_swing_min_v - column[1]).abs() < 0.01, "swing {} against {}", bench.rbl_swing_min_v, column[1]);
    assert!(relative(bench.rbl_droop_max_v, column[2]) < 0.10, "droop {} against {}", bench.rbl_droop_max_v, column[2]);
    assert!(relative(bench.write_time_max_ns, write_ns) < 0.05, "write {} against {write_ns}", bench.write_time_max_ns);
}

// Case 3: read stack gate of one cell tied to VSS
#[test]
fn read_gate_tied_low() {
    let case = "read_gate_low";
    let netlists = netlists();
    // Take a cell that stores 1 in round 1 only, one error past the limit
    let (word, bit) = (5, 2);
    let hand = reads_of_one(word, bit);
    progress(case, &format!("Xw{word}_b{bit} read word line on VSS, hand errors {hand}"));
    assert_eq!(hand, 1);

    let array = edit_instance(&netlists.array, &format!("Xw{word}_b{bit}"), &format!(" RWL{word} "), " VSS ");
    let figures = run_bench(case, &format!("{}{}{array}", netlists.cell, netlists.tap));
    assert_eq!(figures.errors, hand as f64, "{figures:?}");

    // Check the sense of the swing: the read of a 1 that never discharges
    assert!(figures.rbl_swing_min_v < 0.1, "{figures:?}");
}

// Case 4: one TQ buffer driven from Q instead of QB
#[test]
fn tap_inverted() {
    let case = "tap_inverted";
    let netlists = netlists();
    let (word, bit) = (1, 6);
    let hand = tq_checks_of(word);
    progress(case, &format!("Xw{word}_b{bit} TQ inverted, hand errors {hand}"));
    assert_eq!(hand, 23);

    let inverted = variant(
        &netlists.tap,
        "regfile_cell_tap",
        "regfile_cell_tap_inverted",
        &[("Xtap_p_0 TQ QB VDD", "Xtap_p_0 TQ Q VDD"), ("Xtap_n_0 TQ QB VSS", "Xtap_n_0 TQ Q VSS")],
        &[],
    );
    let array = retarget(&netlists.array, &format!("Xw{word}_b{bit}"), "regfile_cell_tap_inverted");
    let figures = run_bench(case, &format!("{}{}{inverted}{array}", netlists.cell, netlists.tap));
    assert_eq!(figures.errors, hand as f64, "{figures:?}");
    assert!(figures.rbl_swing_min_v > 0.95 * VDD, "{figures:?}");
}

// Cases 5 and 6: weak cells in the first word, then in the last
// Each run places a weak read cell, a slow cell and a weak replica cell in one
// word, so the least swing and the greatest write time, droop and replica delay
// come first in the bench's loops in one run and last in the other.
fn check_weak_word(case: &str, word: usize, tapped: bool, read_ohm: &str) -> Figures {
    let netlists = netlists();
    let (cell, text) = if tapped { ("regfile_cell_tap", &netlists.tap) } else { ("regfile_cell", &netlists.cell) };
    let read_bit = if word % 2 == 0 { 1 } else { 6 };
    let slow_bit = if word % 2 == 0 { 0 } else { 7 };
    assert_eq!(reads_of_one(word, read_bit), 1, "the weak read cell must store 1 in one round");

    let mut array = retarget(&netlists.array, &format!("Xw{word}_b{read_bit}"), "cell_weak_read");
    array = retarget(&array, &format!("Xw{word}_b{slow_bit}"), "cell_slow");
    array = retarget(&array, &format!("Xw{word}_replica"), "replica_weak");
    let cells = format!(
        "{}{}{}{}{}{array}",
        netlists.cell,
        netlists.tap,
        weak_read(text, cell, "cell_weak_read", read_ohm),
        slow_cell(text, cell, "cell_slow"),
        weak_read(&netlists.cell, "regfile_cell", "replica_weak", REPLICA_OHM),
    );
    progress(
        case,
        &format!(
            "word {word}: bit {read_bit} read through {read_ohm}, bit {slow_bit} access l={SLOW_ACCESS_L} \
             and leak {LEAK_OHM}, replica through {REPLICA_OHM}"
        ),
    );
    let figures = run_bench(case, &cells);
    let nominal = nominal();

    // Check that the weak cells set every worst figure
    assert!(figures.write_time_max_ns > 1.3 * nominal.write_time_max_ns, "{figures:?} against {nominal:?}");
    assert!(figures.rbl_droop_max_v > 3.0 * nominal.rbl_droop_max_v, "{figures:?} against {nominal:?}");
    assert!(figures.replica_discharge_ns > 2.0 * nominal.replica_discharge_ns, "{figures:?} against {nominal:?}");
    figures
}

#[test]
fn weak_cells_first_below_threshold() {
    // Take a swing just under vdd/2, read as 0 once
    let figures = check_weak_word("weak_first", 0, true, READ_BELOW_OHM);
    assert_eq!(figures.errors, 1.0, "{figures:?}");
    assert!(figures.rbl_swing_min_v > 0.75 && figures.rbl_swing_min_v < VDD / 2.0, "{figures:?}");
}

#[test]
fn weak_cells_last_above_threshold() {
    // Take a swing just over vdd/2, read correctly
    let figures = check_weak_word("weak_last", 7, false, READ_ABOVE_OHM);
    assert_eq!(figures.errors, 0.0, "{figures:?}");
    assert!(figures.rbl_swing_min_v > VDD / 2.0 && figures.rbl_swing_min_v < 1.1, "{figures:?}");
}

// Case 7: a cell that is never written voids the run
#[test]
fn unwritten_cell_fails() {
    let case = "unwritten";
    let netlists = netlists();
    let array = edit_instance(&netlists.array, "Xw3_b4", "Xw3_b4 WWL3 ", "Xw3_b4 VSS ");
    progress(case, "Xw3_b4 write word line on VSS");
    let result = simulate(case, &compose("benches/array_rw.sp", &format!("{}{}{array}", netlists.cell, netlists.tap)));
    match &result {
        Ok(_) => progress(case, "the run gave figures"),
        Err(error) => progress(case, &format!("refused: {error}")),
    }
    assert!(result.is_err(), "a cell with no write crossing gave figures");
}

// Case 8: missing netlists
#[test]
fn missing_netlists() {
    let netlists = netlists();
    for (case, cells) in [("no_array", format!("{}{}", netlists.cell, netlists.tap)), ("no_cells", netlists.array.clone())] {
        let result = simulate(case, &compose("benches/array_rw.sp", &cells));
        match &result {
            Ok(output) => progress(case, &format!("ngspice ran, parser: {:?}", parse_figures(output))),
            Err(error) => progress(case, &format!("refused: {error}")),
        }
        let parsed = result.map(|output| parse_figures(&output));
        assert!(!matches!(parsed, Ok(Ok(_))), "{case}: the bench gave figures without its netlists");
    }
}

// Case 9: garbled output
#[test]
fn garbled_output() {
    let case = "garbled";
    let good = parse_figures(&read("tests/cases/array_rw/good.txt"));
    progress(case, &format!("well-formed: {good:?}"));
    assert_eq!(
        good,
        Ok(Figures {
            errors: 0.0,
            read_count: 192.0,
            tq_count: 552.0,
            write_count: 128.0,
            rbl_swing_min_v: 1.79999,
            rbl_droop_max_v: 0.025357,
            write_time_max_ns: 0.04866,
            replica_discharge_ns: 0.05378,
        })
    );
    for name in ["garbled_nan", "garbled_no_number", "garbled_missing_errors", "garbled_twice", "garbled_empty"] {
        let parsed = parse_figures(&read(&format!("tests/cases/array_rw/{name}.txt")));
        progress(case, &format!("{name}: {parsed:?}"));
        assert!(parsed.is_err(), "{name} parsed as {parsed:?}");
    }
}

// Case 10: the bench holds one copy of the array
#[test]
fn bench_has_one_array() {
    let bench = read("benches/array_rw.sp").replace("\n+", " ");
    let copies = bench
        .lines()
        .filter(|line| line.trim_start().to_ascii_lowercase().starts_with('x'))
        .filter(|line| line.split_whitespace().last() == Some("regfile_array"))
        .count();
    progress("one_array", &format!("{copies} instance(s) of regfile_array in benches/array_rw.sp"));
    assert_eq!(copies, 1);
}
