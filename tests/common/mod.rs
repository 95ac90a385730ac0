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
