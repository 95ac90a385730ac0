// Corners and cases of the specification

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::kit::ResCorner;

/// One operating case: process, resistor corner, temperature and supply
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    /// Corner name of the specification (tt, slow, fast)
    pub corner: String,
    /// Model section of the kit's library (tt, ss, ff, sf, fs)
    pub process: String,
    pub res: ResCorner,
    pub temp_c: f64,
    pub vdd: f64,
}

impl Case {
    /// Short label, for example "slow 125C 1.62V"
    pub fn label(&self) -> String {
        format!("{} {}C {}V", self.corner, self.temp_c, self.vdd)
    }
}

impl fmt::Display for Case {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", self.label())
    }
}

/// Corners and the temperature and supply grid of one specification
#[derive(Clone, Debug, PartialEq)]
pub struct Corners {
    /// Each corner at its own temperature and supply
    pub corners: Vec<Case>,
    pub temps_c: Vec<f64>,
    pub vdds: Vec<f64>,
}

#[derive(Deserialize)]
struct LimitsFile {
    corner: Vec<CornerEntry>,
    spec: Vec<SpecEntry>,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    res: String,
    temp: f64,
    vdd: f64,
}

#[derive(Deserialize)]
struct SpecEntry {
    name: String,
    at: Option<AtEntry>,
    min: Option<f64>,
    max: Option<f64>,
    samples: Option<usize>,
}

#[derive(Deserialize)]
struct AtEntry {
    temp: Vec<f64>,
    vdd: Vec<f64>,
}

impl Corners {
    /// Read the corners and the grid of one row from a limits file
    pub fn read(path: &Path, row: &str) -> Result<Corners, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Corners::parse(&text, row).map_err(|e| format!("{}: {e}", path.display()))
    }

    /// The specification of a DAC configuration, signoff/dac_NAME.limits.toml
    pub fn for_dac(name: &str) -> Result<Corners, String> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        Corners::read(&root.join(format!("signoff/dac_{name}.limits.toml")), "dnl")
    }

    pub fn parse(text: &str, row: &str) -> Result<Corners, String> {
        let file: LimitsFile = toml::from_str(text).map_err(|e| e.to_string())?;
        let mut corners = Vec::new();
        for c in &file.corner {
            let res = match c.res.as_str() {
                "typ" => ResCorner::Nominal,
                "high" => ResCorner::High,
                "low" => ResCorner::Low,
                other => return Err(format!("corner {}: unknown resistor corner '{other}'", c.name)),
            };
            corners.push(Case {
                corner: c.name.clone(),
                process: c.process.clone(),
                res,
                temp_c: c.temp,
                vdd: c.vdd,
            });
        }
        if corners.is_empty() {
            return Err("no [[corner]]".into());
        }
        let spec = file
            .spec
            .iter()
            .find(|s| s.name == row)
            .ok_or_else(|| format!("no [[spec]] named {row}"))?;
        let at = spec.at.as_ref().ok_or_else(|| format!("row {row} has no temperature and supply grid"))?;
        if at.temp.is_empty() || at.vdd.is_empty() {
            return Err(format!("row {row} has an empty grid"));
        }
        Ok(Corners { corners, temps_c: at.temp.clone(), vdds: at.vdd.clone() })
    }

    /// Every corner at every temperature and supply of the grid
    pub fn cases(&self) -> Vec<Case> {
        let mut cases = Vec::new();
        for c in &self.corners {
            for &temp_c in &self.temps_c {
                for &vdd in &self.vdds {
                    cases.push(Case { temp_c, vdd, ..c.clone() });
                }
            }
        }
        cases
    }

    /// A corner by name at its own temperature and supply
    pub fn corner(&self, name: &str) -> Option<&Case> {
        self.corners.iter().find(|c| c.corner == name)
    }
}

/// Bounds of the specification's rows that the sizer designs against
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub dnl_lsb: f64,
    pub inl_lsb: f64,
    pub trim_down_lsb: f64,
    pub trim_up_lsb: f64,
    pub trim_step_lsb: f64,
    pub iref_ua: f64,
    pub yield_mean: f64,
    pub yield_samples: usize,
    pub area_um2: f64,
}

impl Limits {
    /// The rows of signoff/dac_NAME.limits.toml
    pub fn for_dac(name: &str) -> Result<Limits, String> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("signoff/dac_{name}.limits.toml"));
        let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Limits::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits, String> {
        let file: LimitsFile = toml::from_str(text).map_err(|e| e.to_string())?;
        let row = |name: &str| file.spec.iter().find(|s| s.name == name).ok_or(format!("no [[spec]] named {name}"));
        let max = |name: &str| row(name)?.max.ok_or(format!("row {name} has no max"));
        let min = |name: &str| row(name)?.min.ok_or(format!("row {name} has no min"));
        Ok(Limits {
            dnl_lsb: max("dnl")?,
            inl_lsb: max("inl")?,
            trim_down_lsb: min("trim_down")?,
            trim_up_lsb: min("trim_up")?,
            trim_step_lsb: max("trim_step")?,
            iref_ua: max("iref")?,
            yield_mean: min("mc_yield")?,
            yield_samples: row("mc_yield")?.samples.ok_or("row mc_yield has no sample count")?,
            area_um2: max("area")?,
        })
    }
}
