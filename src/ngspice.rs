// ngspice runs

use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::corners::Case;
use crate::kit::ResCorner;

/// Failure to run a deck or to read what it printed
#[derive(Clone, Debug, PartialEq)]
pub struct SimError(pub String);

impl fmt::Display for SimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "ngspice: {}", self.0)
    }
}

impl std::error::Error for SimError {}

/// Kit root from PDK_ROOT
pub fn pdk_root() -> Result<PathBuf, SimError> {
    std::env::var_os("PDK_ROOT")
        .filter(|v| !v.is_empty())
        .map(PathBuf::from)
        .ok_or_else(|| SimError("PDK_ROOT is not set".into()))
}

/// Combined model library of the kit, which loads faster than libs.tech/ngspice
pub fn kit_library(pdk_root: &Path) -> Result<PathBuf, SimError> {
    let lib = pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if lib.is_file() {
        Ok(lib)
    } else {
        Err(SimError(format!("no model library at {}", lib.display())))
    }
}

/// Model lines of a kit section (tt, ss, ff, tt_mm and so on) for a deck
pub fn kit_section(pdk_root: &Path, section: &str) -> Result<String, SimError> {
    section_lines(&kit_library(pdk_root)?, section)
}

/// Lines of one section of a model library, with each include made absolute
///
/// A `.lib FILE SECTION` line makes ngspice read every section of the file,
/// about 4 s for the kit's library, so decks take the section's own lines.
pub fn section_lines(library: &Path, section: &str) -> Result<String, SimError> {
    let text = fs::read_to_string(library).map_err(|e| SimError(format!("cannot read {}: {e}", library.display())))?;
    let dir = library.parent().unwrap_or(Path::new("."));
    let mut lines = String::new();
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            if keyword == ".lib" && words.len() == 2 && words[1] == section {
                inside = true;
                lines += &format!("* section {section} of {}\n", library.display());
            }
            continue;
        }

        // Take the section's lines up to its .endl
        let at = || format!("{} line {}", library.display(), index + 1);
        match keyword.as_str() {
            ".endl" => return Ok(lines),
            ".include" | ".inc" => {
                let [_, file] = words[..] else {
                    return Err(SimError(format!("{}: an include takes one file", at())));
                };
                let path = dir.join(file.trim_matches(|c| c == '"' || c == '\''));
                if !path.is_file() {
                    return Err(SimError(format!("{}: no model file {}", at(), path.display())));
                }
                lines += &format!(".include {}\n", path.display());
            }
            ".lib" => return Err(SimError(format!("{}: a section within section {section}", at()))),
            _ => {
                lines += line;
                lines += "\n";
            }
        }
    }
    if inside {
        Err(SimError(format!("{}: section {section} has no .endl", library.display())))
    } else {
        Err(SimError(format!("{} has no section {section}", library.display())))
    }
}

/// Version of the ngspice on the path, such as "ngspice-45"
pub fn version() -> Result<String, SimError> {
    let out = Command::new("ngspice")
        .arg("--version")
        .output()
        .map_err(|e| SimError(format!("cannot start ngspice: {e}")))?;
    let text = String::from_utf8_lossy(&out.stdout);
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| SimError("ngspice --version printed no version".into()))
}

/// Model lines, seed, temperature and supply of a deck at one case
///
/// The lines are those of the sign-off's own header: the process's transistor
/// parameters, resistors and capacitors at the case's resistor corner, and
/// mismatch drawn only for a sample, whose number is the seed.
pub fn case_header(pdk_root: &Path, case: &Case, sample: Option<u64>) -> Result<String, SimError> {
    let dir = pdk_root.join("sky130A/libs.tech/combined");
    let (parameters, rescap) = match case.res {
        ResCorner::Nominal => ("nom", "typical"),
        ResCorner::High => ("high", "high"),
        ResCorner::Low => ("low", "low"),
    };
    let process = case.process.as_str();
    let mut files = vec![
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{parameters}.spice"),
        format!("continuous/parameters_cap_{parameters}.spice"),
    ];
    for models in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        files.push(format!("continuous/models_{models}.spice"));
    }
    files.push(format!("corners/{process}.spice"));
    files.push(format!("corners/{process}/specialized_cells.spice"));
    files.push(format!("rescap/res_{rescap}__cap_{rescap}.spice"));
    files.push(format!("rescap/res_{rescap}__cap_{rescap}__lin.spice"));

    let mut header = format!(
        ".param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n",
        u8::from(sample.is_some())
    );
    for file in files {
        let path = dir.join(&file);
        if !path.is_file() {
            return Err(SimError(format!("no model file {} for case {}", path.display(), case.label())));
        }
        header += &format!(".include {}\n", path.display());
    }
    header += &format!(".option seed={}\n.temp {}\n.param vdd={}\n", sample.unwrap_or(1), case.temp_c, case.vdd);
    Ok(header)
}

/// One deck run in its own folder
#[derive(Clone, Debug)]
pub struct Run {
    pub folder: PathBuf,
    /// Seed of the random draws, written into .spiceinit before the deck is read
    pub seed: u64,
}

impl Run {
    /// Empty the folder and prepare it for one run
    pub fn new(folder: &Path, seed: u64) -> Result<Run, SimError> {
        if folder.exists() {
            fs::remove_dir_all(folder).map_err(|e| SimError(format!("cannot empty {}: {e}", folder.display())))?;
        }
        fs::create_dir_all(folder).map_err(|e| SimError(format!("cannot create {}: {e}", folder.display())))?;
        Ok(Run { folder: folder.to_path_buf(), seed })
    }

    /// Run a deck in batch mode and return what it printed
    ///
    /// The kit's spinit is copied into .spiceinit with one thread and the seed.
    /// ngspice takes the AGAUSS draws of a netlist from `.option seed` only, not
    /// from rndseed, so that option is put after the title line unless the deck
    /// gives one. A non-zero exit, an error line or a missing ngspice is an error.
    pub fn simulate(&self, pdk_root: &Path, deck: &str) -> Result<String, SimError> {
        let spinit = pdk_root.join("sky130A/libs.tech/combined/spinit");
        let mut init = fs::read_to_string(&spinit)
            .map_err(|e| SimError(format!("cannot read {}: {e}", spinit.display())))?;
        init.push_str(&format!("set num_threads=1\nset rndseed={}\n", self.seed));
        self.write(".spiceinit", &init)?;
        self.write("deck.sp", &seeded(deck, self.seed))?;

        // Run in the folder
        let out = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&self.folder)
            .output()
            .map_err(|e| SimError(format!("cannot start ngspice: {e}")))?;
        let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
        self.write("run.out", &stdout)?;
        self.write("run.err", &stderr)?;
        if !out.status.success() {
            return Err(SimError(format!("exit {} in {}", out.status, self.folder.display())));
        }
        if let Some(line) = stdout.lines().chain(stderr.lines()).find(|l| is_error_line(l)) {
            return Err(SimError(format!("{} (in {})", line.trim(), self.folder.display())));
        }
        Ok(stdout)
    }

    fn write(&self, name: &str, text: &str) -> Result<(), SimError> {
        let path = self.folder.join(name);
        fs::write(&path, text).map_err(|e| SimError(format!("cannot write {}: {e}", path.display())))
    }
}

/// Deck with `.option seed` after its title line, where it has none
pub fn seeded(deck: &str, seed: u64) -> String {
    let has_seed = deck.lines().any(|l| {
        let t: String = l.to_ascii_lowercase().split_whitespace().collect::<Vec<_>>().join(" ");
        t.starts_with(".option") && t.contains("seed")
    });
    if has_seed {
        return deck.to_string();
    }
    match deck.split_once('\n') {
        Some((title, body)) => format!("{title}\n.option seed={seed}\n{body}"),
        None => format!("{deck}\n.option seed={seed}\n"),
    }
}

/// Lines by which ngspice reports a failed deck while still exiting 0
///
/// A figure the deck prints itself, such as `errors = 0`, is not one of them.
pub fn is_error_line(line: &str) -> bool {
    let t = line.trim_start().to_ascii_lowercase();
    let figure = t.split_once('=').is_some_and(|(name, value)| {
        !name.trim().contains(' ') && value.trim().parse::<f64>().is_ok()
    });
    !figure && (t.starts_with("error") || t.contains("fatal error") || t.starts_with("simulation interrupted"))
}

/// Figures printed as 'name = number', in the order of names
///
/// A missing, repeated, unreadable or non-finite figure is an error, never a zero.
pub fn figures(output: &str, names: &[&str]) -> Result<Vec<f64>, SimError> {
    let mut values: Vec<Option<f64>> = vec![None; names.len()];
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let Some(slot) = names.iter().position(|known| *known == name.trim()) else { continue };
        let number: f64 = value.trim().parse().map_err(|_| SimError(format!("no number in {line:?}")))?;
        if !number.is_finite() {
            return Err(SimError(format!("not a finite number in {line:?}")));
        }
        if values[slot].replace(number).is_some() {
            return Err(SimError(format!("{} printed twice", names[slot])));
        }
    }
    names
        .iter()
        .zip(values)
        .map(|(name, value)| value.ok_or_else(|| SimError(format!("no {name} line"))))
        .collect()
}

/// Figures printed as 'prefix_K = number' for K = 0 to count - 1
pub fn indexed_figures(output: &str, prefix: &str, count: usize) -> Result<Vec<f64>, SimError> {
    let names: Vec<String> = (0..count).map(|k| format!("{prefix}_{k}")).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    figures(output, &refs)
}
