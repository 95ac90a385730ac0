// ngspice error lines and the kit's model sections

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use cumin_ladder::ngspice::{self, is_error_line, section_lines};

#[test]
fn error_lines_and_printed_figures() {
    // ngspice's own reports
    for line in ["Error: no such vector x", "ERROR - singular matrix", "  fatal error in circuit", "simulation interrupted"] {
        eprintln!("ngspice: {line:?} is an error");
        assert!(is_error_line(line), "{line:?}");
    }

    // Figures a deck prints, which only look alike
    for line in ["errors = 0", "errors = 3", "error_count = 1.5e0"] {
        eprintln!("ngspice: {line:?} is a figure");
        assert!(!is_error_line(line), "{line:?}");
    }

    // A figure line with words after the number is not a figure
    assert!(is_error_line("errors = 0 in circuit"));
    assert!(!is_error_line("v(out) = 0.9"));
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice")
}

// Each section alone, with its includes made absolute
#[test]
fn sections_of_a_library() {
    let library = cases().join("library.spice");
    let first = section_lines(&library, "first").unwrap();
    let second = section_lines(&library, "second").unwrap();
    eprintln!("section first:\n{first}section second:\n{second}");

    let one = cases().join("models_one.spice");
    let two = cases().join("models_two.spice");
    assert!(first.contains(".param first_factor=1\n") && first.contains("* a comment line stays\n"), "{first}");
    assert!(first.contains(&format!(".include {}\n", one.display())), "{first}");
    assert!(!first.contains("second_factor") && !first.contains("models_two"), "{first}");
    assert!(second.contains(".param second_factor=2\n"), "{second}");
    assert!(second.contains(&format!(".include {}\n", two.display())), "{second}");
    assert!(!second.contains("first_factor"), "{second}");
}

// Sections that cannot be read
#[test]
fn bad_sections_are_refused() {
    let library = cases().join("library.spice");
    for (section, says) in [
        ("nokit", "has no section nokit"),
        ("broken_include", "no model file"),
        ("two_files", "an include takes one file"),
        ("nested", "a section within section nested"),
        ("open", "has no .endl"),
    ] {
        let error = section_lines(&library, section).expect_err(section);
        eprintln!("section {section}: {error}");
        assert!(error.0.contains(says), "{section}: {error}");
    }
    let error = section_lines(&cases().join("no_library.spice"), "first").expect_err("missing library");
    eprintln!("missing library: {error}");
    assert!(error.0.contains("cannot read"), "{error}");
}

// The kit's tt section against the kit's own .lib line, in two runs of one device
#[test]
fn kit_section_against_the_lib_line() {
    let pdk_root = ngspice::pdk_root().unwrap();
    let lines = ngspice::kit_section(&pdk_root, "tt").unwrap();
    let includes = lines.lines().filter(|line| line.starts_with(".include /")).count();
    eprintln!("kit section tt: {includes} includes");
    assert_eq!(includes, 13, "{lines}");

    let library = ngspice::kit_library(&pdk_root).unwrap();
    let device = "Vd d 0 1.8\nVg g 0 0.9\nXn d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n\
                  Vt t 0 0.05\nXr t 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20\n";
    let control = ".control\nset num_threads=1\nop\nset numdgt=12\nprint vd#branch vt#branch\n.endc\n.end\n";
    let run = |name: &str, models: &str| -> Vec<f64> {
        let folder = common::run_folder("ngspice", name);
        let deck = folder.join("deck.sp");
        fs::write(&deck, format!("* kit section check, {name}\n{models}\n.temp 27\n{device}{control}")).unwrap();
        let output = Command::new("ngspice").arg("-b").arg(&deck).current_dir(&folder).output().expect("ngspice runs");
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        let figures = common::parse_figures(&text, &["vd#branch", "vt#branch"]).unwrap_or_else(|e| panic!("{name}: {e}\n{text}"));
        eprintln!("{name}: drain {:.9e} A, resistor {:.9e} A", figures[0], figures[1]);
        figures
    };
    let from_lines = run("section_lines", &lines);
    let from_lib = run("lib_line", &format!(".lib \"{}\" tt", library.display()));
    assert!(from_lines[0] < -1e-5 && from_lines[1] < -1e-7, "{from_lines:?}");
    assert_eq!(from_lines, from_lib);
}
