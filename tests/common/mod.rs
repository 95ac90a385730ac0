// Shared ngspice helpers for tests

use std::fs;
use std::path::{Path, PathBuf};

/// Empty run folder of one test case under target/
pub fn run_folder(group: &str, case: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(case);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).expect("cannot create the run folder");
    folder
}

/// Figures printed as 'name = number', in the order of names
///
/// A missing, repeated, unreadable or non-finite figure is an error, never a zero.
pub fn parse_figures(output: &str, names: &[&str]) -> Result<Vec<f64>, String> {
    let mut values: Vec<Option<f64>> = vec![None; names.len()];
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let Some(slot) = names.iter().position(|known| *known == name.trim()) else { continue };
        let number: f64 = value.trim().parse().map_err(|_| format!("no number in {line:?}"))?;
        if !number.is_finite() {
            return Err(format!("not a finite number in {line:?}"));
        }
        if values[slot].replace(number).is_some() {
            return Err(format!("{} printed twice", names[slot]));
        }
    }
    names
        .iter()
        .zip(values)
        .map(|(name, value)| value.ok_or(format!("no {name} line")))
        .collect()
}

/// Bench text that prints every figure with twelve digits
///
/// A deck echoes six digits; print gives numdgt digits under the same names,
/// and a figure echoed from a vector of another name is copied to its own
/// name first. At least `figures` echoed figures must be found.
pub fn precise(text: &str, figures: usize) -> String {
    let mut lines = Vec::new();
    let mut printed = 0;
    for line in text.lines() {
        let trimmed = line.trim_start();
        let indent = &line[..line.len() - trimmed.len()];
        match echoed_figure(trimmed) {
            Some((name, vector)) => {
                if name != vector {
                    lines.push(format!("{indent}let {name} = {vector}"));
                }
                lines.push(format!("{indent}print {name}"));
                printed += 1;
            }
            None => lines.push(line.to_string()),
        }
        if trimmed == "set num_threads=1" {
            lines.push(format!("{indent}set numdgt=12"));
        }
    }
    assert!(printed >= figures, "only {printed} figures of the bench are echoed, not {figures}");
    lines.join("\n") + "\n"
}

/// Name of a figure that a control line echoes as 'name = $&vector', and the vector
fn echoed_figure(line: &str) -> Option<(&str, &str)> {
    let inner = line.strip_prefix("echo \"")?.strip_suffix('"')?;
    let (name, vector) = inner.split_once(" = $&")?;
    let word = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    (word(name) && word(vector)).then_some((name, vector))
}
