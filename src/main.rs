// cumin command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cumin_ladder::configs;
use cumin_ladder::equations;
use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::layout::{array, gds, lef};
use cumin_ladder::spec::Config;

const USAGE: &str = "usage:
  cumin array CONFIG [--out DIR]   draw the resistor array: GDS, LEF and SPICE into DIR/CONFIG
  cumin unit CONFIG                print the unit resistor read from the kit's model card
  cumin values CONFIG              print the element values of the equations
  cumin configs                    list the configurations";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("cumin: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let command = args.first().ok_or_else(|| USAGE.to_string())?;
    match command.as_str() {
        "configs" => {
            for name in configs::NAMES {
                println!("{name}");
            }
            Ok(())
        }
        "unit" => unit(&config(args.get(1))?),
        "values" => values(&config(args.get(1))?),
        "array" => {
            let out = match (args.get(2).map(String::as_str), args.get(3)) {
                (None, _) => PathBuf::from("build"),
                (Some("--out"), Some(dir)) => PathBuf::from(dir),
                _ => return Err(USAGE.to_string()),
            };
            build_array(&config(args.get(1))?, &out)
        }
        "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n{USAGE}")),
    }
}

/// Look up and validate a configuration
fn config(name: Option<&String>) -> Result<Config, String> {
    let name = name.ok_or_else(|| USAGE.to_string())?;
    let config = configs::by_name(name).ok_or_else(|| format!("no configuration '{name}'"))?;
    config.validate().map_err(|e| e.to_string())?;
    Ok(config)
}

fn unit(config: &Config) -> Result<(), String> {
    let dac = &config.dac;
    let card = XhighCard::from_env(ResCorner::Nominal).map_err(|e| e.to_string())?;
    let length = card
        .length_for_nm(dac.unit_width, dac.unit_resistance_ohm)
        .map_err(|e| e.to_string())?;
    let l_um = f64::from(length) / 1000.0;
    println!("device          {}", dac.unit_width.device());
    println!("sheet           {:.1} ohm/sq", card.sheet_ohm);
    println!("head            {:.2} ohm each", card.head_ohm(dac.unit_width));
    println!("target          {:.1} ohm", dac.unit_resistance_ohm);
    println!("length          {l_um:.3} um");
    println!("drawn value     {:.1} ohm", card.resistance_ohm(dac.unit_width, l_um));
    println!("body tc1        {:.3e} /K", card.body_tc1());
    Ok(())
}

fn values(config: &Config) -> Result<(), String> {
    let v = equations::hybrid_for(&config.dac);
    for (i, r) in v.binary.iter().enumerate() {
        println!("binary {i}        {:.1} ohm", r);
    }
    println!("redundant       {:.1} ohm", v.redundant);
    println!("ladder leg      {:.1} ohm", v.ladder_leg);
    println!("ladder series   {:.1} ohm", v.ladder_series);
    println!("termination     {:.1} ohm", v.ladder_termination);
    println!("total           {:.1} ohm", v.total());
    Ok(())
}

fn build_array(config: &Config, out: &Path) -> Result<(), String> {
    let dac = &config.dac;
    let card = XhighCard::from_env(ResCorner::Nominal).map_err(|e| e.to_string())?;
    let length = card
        .length_for_nm(dac.unit_width, dac.unit_resistance_ohm)
        .map_err(|e| e.to_string())?;
    let plan = array::ArrayPlan::new(dac, length)?;
    let cell = array::layout(&plan)?;

    // Views
    let dir = out.join(dac.name);
    std::fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    let base = dir.join(&plan.cell);
    gds::write(&cell, &base.with_extension("gds"))?;
    lef::write(&cell, &base.with_extension("lef"))?;
    let spice = base.with_extension("spice");
    std::fs::write(&spice, array::netlist(&plan)).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;

    let bbox = cell.bbox();
    println!(
        "{}: {} strips, unit l = {} um, {:.2} x {:.2} um, {:.0} um2",
        plan.cell,
        plan.strips.len(),
        plan.length_um(),
        f64::from(bbox.width()) / 1000.0,
        f64::from(bbox.height()) / 1000.0,
        f64::from(bbox.width()) * f64::from(bbox.height()) / 1e6
    );
    Ok(())
}
