// ngspice error lines

use cumin_ladder::ngspice::is_error_line;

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
