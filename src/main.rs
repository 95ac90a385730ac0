// cumin command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cumin_ladder::calibrate::{self, proof};
use cumin_ladder::configs;
use cumin_ladder::corners::{Corners, Limits};
use cumin_ladder::devices;
use cumin_ladder::equations;
use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::layout::{array, dac, gds, lef, switch, trim, wiring, Cell};
use cumin_ladder::matching;
use cumin_ladder::regfile;
use cumin_ladder::sizer::{self, report, Kit, Sizer, Sizing};
use cumin_ladder::spec::Config;

const USAGE: &str = "usage:
  cumin matching [--out DIR]       fit the res_xhigh_po mismatch coefficient: DIR/kit/matching.toml
  cumin devices [--out DIR]        switch and gate on-resistance at every case: DIR/kit/devices.toml
  cumin size CONFIG [--out DIR]    size the DAC: DIR/CONFIG/sizing.toml and doc/sizing_CONFIG.md
  cumin array CONFIG [--out DIR]   draw the resistor array from DIR/CONFIG/sizing.toml: GDS, LEF and SPICE
  cumin cells CONFIG [--out DIR]   draw the element switches and trim gates of the sizing: GDS, LEF and SPICE
  cumin regfile CONFIG [--out DIR] size and draw the register file's cells and array: GDS, LEF and SPICE
  cumin unit CONFIG [--out DIR]    print the sized unit resistor against the kit's model card
  cumin values CONFIG [--out DIR]  print the element values of the equations for the sized unit
  cumin calibrate CONFIG [--corner NAME] [--temp C] [--vdd V] [--sample N] [--netlist FILE] [--body-tc] [--out DIR]
                                   calibration loop on the extracted DAC: DIR/CONFIG/calibration_NAME.toml
  cumin calibrate CONFIG --report CASES [--netlist FILE] [--out DIR]
                                   the model against the benches at every corner and case: DIR/CONFIG/calibration_CONFIG.md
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
        "matching" => {
            let out = out_dir(&args[1..])?;
            matching::command(&out.join("kit")).map(|_| ())
        }
        "devices" => {
            let out = out_dir(&args[1..])?;
            devices::command(&out.join("kit")).map(|_| ())
        }
        "size" => size(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "unit" => unit(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "values" => values(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "array" => build_array(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "cells" => build_cells(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "trim" => build_trim(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "dac" => build_dac(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "regfile" => build_regfile(&config(args.get(1))?, &out_dir(args.get(2..).unwrap_or(&[]))?),
        "calibrate" => calibrate(&config(args.get(1))?, args.get(2..).unwrap_or(&[])),
        "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n{USAGE}")),
    }
}

/// Output folder from an optional --out DIR
fn out_dir(rest: &[String]) -> Result<PathBuf, String> {
    match rest {
        [] => Ok(PathBuf::from("build")),
        [flag, dir] if flag == "--out" => Ok(PathBuf::from(dir)),
        _ => Err(USAGE.to_string()),
    }
}

/// Look up and validate a configuration
fn config(name: Option<&String>) -> Result<Config, String> {
    let name = name.ok_or_else(|| USAGE.to_string())?;
    let config = configs::by_name(name).ok_or_else(|| format!("no configuration '{name}'"))?;
    config.validate().map_err(|e| e.to_string())?;
    Ok(config)
}

fn sizing_path(config: &Config, out: &Path) -> PathBuf {
    out.join(config.dac.name).join("sizing.toml")
}

/// Read the sizing that `cumin size` wrote
fn read_sizing(config: &Config, out: &Path) -> Result<Sizing, String> {
    Sizing::read(&sizing_path(config, out))
}

fn size(config: &Config, out: &Path) -> Result<(), String> {
    let kit = Kit::read(&out.join("kit"))?;
    let limits = Limits::for_dac(config.dac.name)?;
    let corners = Corners::for_dac(config.dac.name)?;
    let mut progress = |line: &str| println!("{line}");

    // Configuration as specified
    println!("== {} with {} trimmed elements", config.dac.name, config.dac.trimmed_elements);
    let typical = sizer::typical_model(&kit, &corners)?;
    let drawn = |design: &sizer::Design| wiring::parts_of_design(&config.dac, design, &typical, kit.wire_card(ResCorner::Nominal));
    let sizer = Sizer { spec: &config.dac, limits: &limits, corners: &corners, kit: &kit, wiring: Some(&drawn) };
    let sizing = sizer.size(&mut progress)?;

    // Study: the same converter with the MSB trimmed alone
    let study_spec = configs::msb_only(&config.dac);
    println!("== {} with the MSB trimmed alone", config.dac.name);
    let study = Sizer { spec: &study_spec, limits: &limits, corners: &corners, kit: &kit, wiring: None };
    let msb_only = study.size(&mut progress)?;

    // Study: the plan's step target at the same unit
    let mut step_spec = config.dac.clone();
    step_spec.sizing.step_lsb = 0.2;
    let step_sizer = Sizer { spec: &step_spec, limits: &limits, corners: &corners, kit: &kit, wiring: None };
    let step_design = step_sizer.design(sizing.design.unit_ohm, sizing.design.trim_rows)?;
    let step_study = report::StepStudy {
        step_lsb: step_spec.sizing.step_lsb,
        site_um2: sizer::design::site_area(
            &step_design.network.trimmed[0],
            sizer::design::trim_strip_max_um(step_design.unit.length_um, step_design.trim_rows),
        ),
        area_um2: sizer::area::estimate(&step_spec, &step_design)?.total_um2,
    };

    // Sizing file and report, which `make commit-views` copies into doc/
    let path = sizing_path(config, out);
    sizing.write(&path)?;
    let table = out.join(config.dac.name).join("trim_table.inc");
    std::fs::write(&table, sizer::table_include(config.dac.name, &sizing.trim_tables)?)
        .map_err(|e| format!("cannot write {}: {e}", table.display()))?;
    let doc = out.join(config.dac.name).join(format!("sizing_{}.md", config.dac.name));
    std::fs::write(&doc, report::markdown(&config.dac, &limits, &sizing, &msb_only, &step_study))
        .map_err(|e| format!("cannot write {}: {e}", doc.display()))?;
    println!("wrote {} and {}", path.display(), doc.display());
    Ok(())
}

fn unit(config: &Config, out: &Path) -> Result<(), String> {
    let dac = &config.dac;
    let sizing = read_sizing(config, out)?;
    let card = XhighCard::from_env(ResCorner::Nominal).map_err(|e| e.to_string())?;
    let l_um = sizing.design.unit.length_um;
    println!("device          {}", dac.unit_width.device());
    println!("sheet           {:.1} ohm/sq", card.sheet_ohm);
    println!("head            {:.2} ohm each", card.head_ohm(dac.unit_width));
    println!("sized unit      {:.1} ohm", sizing.design.unit_ohm);
    println!("length          {l_um:.3} um");
    println!("drawn value     {:.1} ohm", card.resistance_ohm(dac.unit_width, l_um));
    println!("body tc1        {:.3e} /K", card.body_tc1());
    Ok(())
}

fn values(config: &Config, out: &Path) -> Result<(), String> {
    let sizing = read_sizing(config, out)?;
    let v = equations::hybrid_for(&config.dac, sizing.design.unit_ohm);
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
    let sizing = read_sizing(config, out)?;
    let length = cumin_ladder::rules::snap_um(sizing.design.unit.length_um);
    let plan = array::ArrayPlan::new(&config.dac, length)?;
    let cell = array::layout(&plan)?;
    let what = format!("{} strips, unit l = {} um", plan.strips.len(), plan.length_um());
    write_views(out, config, &cell, &array::netlist(&plan), &what)
}

/// Write a cell's GDS, LEF and SPICE into DIR/CONFIG and print its size after `what`
fn write_views(out: &Path, config: &Config, cell: &Cell, netlist: &str, what: &str) -> Result<(), String> {
    let dir = out.join(config.dac.name);
    std::fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    let base = dir.join(&cell.name);
    gds::write(cell, &base.with_extension("gds"))?;
    lef::write(cell, &base.with_extension("lef"))?;
    let spice = base.with_extension("spice");
    std::fs::write(&spice, netlist).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
    let bbox = cell.bbox();
    println!(
        "{}: {what}, {:.2} x {:.2} um, {:.0} um2",
        cell.name,
        f64::from(bbox.width()) / 1000.0,
        f64::from(bbox.height()) / 1000.0,
        f64::from(bbox.width()) * f64::from(bbox.height()) / 1e6
    );
    Ok(())
}

fn build_dac(config: &Config, out: &Path) -> Result<(), String> {
    let sizing = read_sizing(config, out)?;
    let plan = dac::DacPlan::new(&config.dac, &sizing.design)?;
    let cell = dac::layout(&plan)?;
    write_views(out, config, &cell, &dac::netlist(&plan), &format!("{} blocks", plan.instances.len()))
}

fn build_trim(config: &Config, out: &Path) -> Result<(), String> {
    let sizing = read_sizing(config, out)?;
    let plan = trim::TrimPlan::new(config.dac.name, &sizing.design.network, sizing.design.trim_rows)?;
    let cell = trim::layout(&plan)?;
    let what = format!("{} strips in {} rows", plan.units().count(), plan.rows.len());
    write_views(out, config, &cell, &trim::netlist(&plan), &what)
}

fn build_cells(config: &Config, out: &Path) -> Result<(), String> {
    let sizing = read_sizing(config, out)?;
    for plan in &switch::plans(config.dac.name, &sizing.design.network)? {
        let cell = switch::layout(plan)?;
        let fingers: Vec<String> = plan.parts.iter().map(|p| format!("{} {}", p.name, p.fingers)).collect();
        let what = format!("{}, for {}", fingers.join(", "), plan.users.join(" "));
        write_views(out, config, &cell, &switch::netlist(plan), &what)?;
    }
    Ok(())
}

fn build_regfile(config: &Config, out: &Path) -> Result<(), String> {
    // Cell sizer: device table and a read-stack run at tt
    let runs = out.join(config.dac.name).join("runs/regfile_read");
    let sizing = regfile::size(&out.join("kit"), &runs)?;
    println!("== register-file cell sizer");
    for line in regfile::report(&sizing) {
        println!("{line}");
    }

    // Bit cells, then the array of both
    let mut drawn = Vec::new();
    for tapped in [false, true] {
        let plan = regfile::cell::plan(&sizing.cell, tapped);
        let cell = regfile::cell::layout(&plan)?;
        let frame = cell.frame;
        let what = format!(
            "{} devices, pitch {:.3} x {:.3} um ({:.2} um2)",
            plan.parts.len(),
            f64::from(frame.width()) / 1000.0,
            f64::from(frame.height()) / 1000.0,
            f64::from(frame.width()) * f64::from(frame.height()) / 1e6
        );
        write_views(out, config, &cell.cell, &regfile::cell::netlist(&plan), &what)?;
        drawn.push(cell);
    }
    let plan = regfile::array::ArrayPlan::new(&config.regfile)?;
    let cell = regfile::array::layout(&plan, &drawn[0], &drawn[1])?;
    let what = format!(
        "{} words of {} bits, {} tapped, and the replica column",
        plan.words, plan.bits, plan.static_words
    );
    write_views(out, config, &cell, &regfile::array::netlist(&plan), &what)
}

/// Options of `cumin calibrate`
#[derive(Default)]
struct CalibrateOptions {
    corner: Option<String>,
    sample: Option<u64>,
    temp_c: Option<f64>,
    vdd: Option<f64>,
    netlist: Option<PathBuf>,
    report: Option<PathBuf>,
    body_tc: bool,
    out: Option<PathBuf>,
}

fn calibrate_options(rest: &[String]) -> Result<CalibrateOptions, String> {
    let mut options = CalibrateOptions::default();
    let mut k = 0;
    while k < rest.len() {
        let value = || rest.get(k + 1).cloned().ok_or_else(|| format!("{} needs a value\n{USAGE}", rest[k]));
        match rest[k].as_str() {
            "--corner" => options.corner = Some(value()?),
            "--sample" => {
                let text = value()?;
                options.sample = Some(text.parse().map_err(|_| format!("--sample {text} is not a sample number"))?);
            }
            "--temp" | "--vdd" => {
                let text = value()?;
                let number: f64 = text.parse().map_err(|_| format!("{} {text} is not a number", rest[k]))?;
                if !number.is_finite() {
                    return Err(format!("{} {text} is not a finite number", rest[k]));
                }
                if rest[k] == "--temp" {
                    options.temp_c = Some(number);
                } else {
                    options.vdd = Some(number);
                }
            }
            "--netlist" => options.netlist = Some(PathBuf::from(value()?)),
            "--report" => options.report = Some(PathBuf::from(value()?)),
            "--out" => options.out = Some(PathBuf::from(value()?)),
            "--body-tc" => {
                options.body_tc = true;
                k += 1;
                continue;
            }
            other => return Err(format!("unknown option '{other}'\n{USAGE}")),
        }
        k += 2;
    }
    let single = options.corner.is_some() || options.sample.is_some() || options.body_tc || options.temp_c.is_some() || options.vdd.is_some();
    if options.report.is_some() && single {
        return Err("--report runs every corner and case, so it takes no --corner, --sample, --temp, --vdd or --body-tc".into());
    }
    if options.vdd.is_some_and(|v| v <= 0.0) {
        return Err("--vdd must be a supply above 0 V".into());
    }
    Ok(options)
}

fn calibrate(config: &Config, rest: &[String]) -> Result<(), String> {
    let options = calibrate_options(rest)?;
    let out = options.out.clone().unwrap_or_else(|| PathBuf::from("build"));
    let name = config.dac.name;
    let cell = format!("dac_{name}");
    let netlist_path = options.netlist.clone().unwrap_or_else(|| PathBuf::from(format!("build/extracted/{cell}.spice")));
    let dir = out.join(name);
    let pdk_root = cumin_ladder::ngspice::pdk_root().map_err(|e| e.to_string())?;

    // Every corner and case against the benches
    if let Some(case_dir) = &options.report {
        let cases = proof::cases(name, case_dir).map_err(|e| e.to_string())?;
        let workers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(cases.len()).max(1);
        println!("== {} cases on {workers} workers", cases.len());
        let next = std::sync::atomic::AtomicUsize::new(0);
        let results: Vec<std::sync::Mutex<Option<Result<proof::Comparison, String>>>> =
            cases.iter().map(|_| std::sync::Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for _ in 0..workers {
                scope.spawn(|| loop {
                    let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                    let Some(case) = cases.get(k) else { break };
                    let folder = dir.join("calibration").join(&case.name);
                    let result = proof::run_case(Path::new("."), name, case, &netlist_path, &folder).map_err(|e| e.to_string());
                    match &result {
                        Ok(c) => println!("{}", proof::row(c)),
                        Err(e) => println!("{}: {e}", case.name),
                    }
                    *results[k].lock().unwrap() = Some(result);
                });
            }
        });
        let comparisons: Vec<proof::Comparison> = results
            .into_iter()
            .map(|r| r.into_inner().unwrap().unwrap_or_else(|| Err("not run".into())))
            .collect::<Result<_, _>>()?;
        let sizing = read_sizing(config, &out)?;
        let doc = dir.join(format!("calibration_{name}.md"));
        let simulator = cumin_ladder::ngspice::version().map_err(|e| e.to_string())?;
        let netlist = calibrate::netlist::Netlist::read(&netlist_path, &cell).map_err(|e| e.to_string())?;
        let wires = netlist.devices.iter().filter(|d| matches!(d.kind, calibrate::netlist::Kind::Wire { .. })).count();
        let text = proof::report(name, &comparisons, &sizing, &simulator, &netlist_path, wires);
        std::fs::write(&doc, text).map_err(|e| format!("cannot write {}: {e}", doc.display()))?;
        println!("wrote {}", doc.display());
        return Ok(());
    }

    // One corner, perhaps one sample
    let corner = options.corner.clone().unwrap_or_else(|| "tt".to_string());
    let mut case = calibrate::corner_case(name, &corner).map_err(|e| e.to_string())?;
    case.temp_c = options.temp_c.unwrap_or(case.temp_c);
    case.vdd = options.vdd.unwrap_or(case.vdd);
    let (text, netlist) = calibrate::read_netlist(&netlist_path, &cell, &dir).map_err(|e| e.to_string())?;
    let setup = calibrate::Setup {
        case,
        sample: options.sample,
        netlist_path: netlist_path.clone(),
        netlist_text: text,
        netlist,
        body_tc: options.body_tc,
    };
    let label = if options.temp_c.is_some() || options.vdd.is_some() {
        format!("{corner}_{}C_{}V", setup.case.temp_c, setup.case.vdd)
    } else {
        corner.clone()
    };
    let stem = calibrate::prediction_name(&label, options.sample);
    let folder = dir.join("calibration").join(stem.trim_end_matches(".toml"));
    let prediction = calibrate::run(&setup, &pdk_root, &folder).map_err(|e| e.to_string())?;
    let c = &prediction.calibration;
    println!("== {cell} at {}{}", setup.case.label(), options.sample.map_or(String::new(), |s| format!(", sample {s}")));
    for (word, label) in ["MSB-2", "MSB-1", "MSB"].iter().enumerate() {
        println!(
            "{label:6} code {:3}{} after {} steps, trim step {:.4} LSB (largest of all 255: {:.4} at code {})",
            c.codes[word],
            if c.saturated[word] { " saturated" } else { "" },
            c.steps[word],
            prediction.figures.trim[word].step_max_lsb,
            prediction.figures.trim[word].step_all_lsb,
            prediction.figures.trim[word].step_all_code
        );
    }
    println!("DNL {:.4} LSB at code {}, INL {:.4} LSB at code {}", prediction.figures.dnl_max_lsb, prediction.figures.dnl_code, prediction.figures.inl_max_lsb, prediction.figures.inl_code);
    println!("untrimmed DNL {:.4} LSB, LSB {:.4} nA, reference current {:.3} uA", prediction.figures.dnl_untrimmed_lsb, prediction.figures.lsb_na, prediction.figures.iref_max_ua);
    println!("carry       predicted   ngspice");
    for carry in &prediction.figures.carries {
        let simulated = carry.simulated_dnl_lsb.map_or("none".to_string(), |s| format!("{s:9.4}"));
        println!("{:4} to {:4} {:9.4} {simulated}", carry.code, carry.code + 1, carry.predicted_dnl_lsb);
    }
    let path = dir.join(&stem);
    std::fs::write(&path, prediction.to_toml().map_err(|e| e.to_string())?).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
    println!("wrote {}", path.display());
    Ok(())
}
