//! Command line: build the sweep's views, list the sweep, draw one
//! transistor, mirror, pair or array, check the layout of written cells, or
//! estimate the area of a floorplan of arrays.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use crate::cell::{Cell, MosKind};
use crate::emit::write_views;
use crate::estimate::estimate;
use crate::connect::read_gds;
use crate::geom::parse_um;
use crate::inspect;
use crate::prims::array::{ArrayDevice, DeviceArray};
use crate::prims::diff_pair::{DiffPair, PairStyle};
use crate::prims::mirror::{Mirror, Order};
use crate::prims::mos::Mos;
use crate::sweep;
use crate::tech::Kit;

pub const USAGE: &str = "usage: stitchcells build [--cells all|sweep] [--out DIR] [--kit sky130]
       stitchcells sweep [--kit sky130]
       stitchcells mos --kind nfet|pfet --w UM --l UM --fingers N [--tie body|none] [--out DIR] [--kit sky130]
       stitchcells mirror --kind nfet|pfet --w UM --l UM --fingers N --ratio A:B[:C...] --order cc|id
                          [--dummies N] [--out DIR] [--kit sky130]
       stitchcells pair --kind nfet|pfet --w UM --l UM --fingers N --style id|cc [--dummies N] [--out DIR] [--kit sky130]
       stitchcells array --kind nfet|pfet --w UM --l UM --fingers N --rows ROW[,ROW...]
                         [--nets A=DRAIN/GATE[,...]] [--dummies N] [--out DIR] [--kit sky130]
       stitchcells check [--alone] CELL.gds [CELL.gds ...]
       stitchcells check --sweep DIR
       stitchcells estimate FILE.toml [--kit sky130]";

/// Why a command failed
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Error {
    /// The command could not run as given, and the usage is printed after it
    Usage(String),
    /// The command ran and found failures. Its report still goes to stdout.
    Failed { report: String, message: String },
}

impl From<String> for Error {
    fn from(message: String) -> Self {
        Error::Usage(message)
    }
}

/// Options of one command, each given at most once
struct Options {
    pairs: Vec<(String, String)>,
}

impl Options {
    fn parse(args: &[String], allowed: &[&str]) -> Result<Self, String> {
        let mut pairs: Vec<(String, String)> = Vec::new();
        let mut rest = args.iter();
        while let Some(flag) = rest.next() {
            let key = flag
                .strip_prefix("--")
                .filter(|k| allowed.contains(k))
                .ok_or_else(|| format!("unknown argument '{flag}'"))?;
            let value = rest
                .next()
                .filter(|v| !v.starts_with("--"))
                .ok_or_else(|| format!("--{key} needs a value"))?;
            if pairs.iter().any(|(k, _)| k == key) {
                return Err(format!("--{key} is given twice"));
            }
            pairs.push((key.to_string(), value.clone()));
        }
        let options = Options { pairs };
        options.kit()?;
        Ok(options)
    }

    fn get(&self, key: &str) -> Option<&str> {
        self.pairs
            .iter()
            .find(|(k, _)| k == key)
            .map(|(_, v)| v.as_str())
    }

    fn require(&self, key: &str) -> Result<&str, String> {
        self.get(key).ok_or_else(|| format!("--{key} is missing"))
    }

    fn kit(&self) -> Result<Kit, String> {
        self.get("kit").unwrap_or("sky130").parse()
    }

    fn out(&self) -> PathBuf {
        PathBuf::from(self.get("out").unwrap_or("build"))
    }
}

/// Runs one command and returns what it prints
pub fn run(args: &[String]) -> Result<String, Error> {
    match args.split_first() {
        Some((command, rest)) if command == "check" => check(rest),
        Some((command, rest)) if command == "estimate" => estimate_file(rest),
        _ => Ok(draw(args)?),
    }
}

fn draw(args: &[String]) -> Result<String, String> {
    let (command, rest) = args
        .split_first()
        .ok_or_else(|| "no command given".to_string())?;
    match command.as_str() {
        "build" => {
            let options = Options::parse(rest, &["cells", "out", "kit"])?;
            let out = options.out();
            let mut report = String::new();
            // the sweep alone, for work on the primitives that the block's
            // wiring need not follow
            let mut cells = sweep::cells();
            match options.get("cells").unwrap_or("all") {
                "all" => cells.push(crate::blocks::cccdta::cell()?),
                "sweep" => {}
                other => return Err(format!("--cells takes all or sweep, not '{other}'")),
            }
            for cell in cells {
                write_views(&cell, &out).map_err(|e| e.to_string())?;
                report.push_str(&format!("{:<28} {:>9.3} um2\n", cell.name, cell.area_um2()));
            }
            Ok(report)
        }
        "sweep" => {
            Options::parse(rest, &["kit"])?;
            Ok(sweep::cells()
                .iter()
                .map(|c| format!("{:<28} {:>9.3} um2  {}\n", c.name, c.area_um2(), c.ports.join(" ")))
                .collect())
        }
        "mos" => draw_mos(rest),
        "mirror" => draw_mirror(rest),
        "pair" => draw_pair(rest),
        "array" => draw_array(rest),
        "help" | "--help" | "-h" => Ok(format!("{USAGE}\n")),
        other => Err(format!("unknown command '{other}'")),
    }
}

/// Writes the cell's views under `--out` and returns its line of the report
fn written(cell: &Cell, options: &Options) -> Result<String, String> {
    write_views(cell, &options.out()).map_err(|e| e.to_string())?;
    Ok(format!("{:<28} {:>9.3} um2\n", cell.name, cell.area_um2()))
}

fn whole(key: &str, text: &str) -> Result<u32, String> {
    text.parse()
        .map_err(|_| format!("--{key} '{text}' is not a whole number"))
}

/// The transistor of `--kind`, `--w`, `--l` and `--fingers`
fn unit(options: &Options) -> Result<Mos, String> {
    let kind = match options.require("kind")? {
        "nfet" => MosKind::Nfet,
        "pfet" => MosKind::Pfet,
        other => return Err(format!("--kind '{other}' is neither nfet nor pfet")),
    };
    let w = parse_um(options.require("w")?).map_err(|e| format!("--w {e}"))?;
    let l = parse_um(options.require("l")?).map_err(|e| format!("--l {e}"))?;
    let fingers = whole("fingers", options.require("fingers")?)?;
    Mos::new(kind, w, l, fingers).map_err(|e| e.to_string())
}

fn dummies(options: &Options) -> Result<u32, String> {
    options.get("dummies").map_or(Ok(1), |text| whole("dummies", text))
}

/// Units of the diode and of each output, as in 1:2:4
fn parse_ratio(text: &str) -> Result<Vec<u32>, String> {
    let garbled = || format!("--ratio '{text}' is not a ratio of whole numbers such as 1:2 or 1:2:4");
    let parts: Vec<&str> = text.split(':').collect();
    if parts.len() < 2 {
        return Err(garbled());
    }
    parts
        .iter()
        .map(|part| {
            if part.is_empty() || !part.chars().all(|c| c.is_ascii_digit()) {
                return Err(garbled());
            }
            part.parse().map_err(|_| garbled())
        })
        .collect()
}

/// Devices named by `--nets A=DRAIN/GATE,...`
fn parse_nets(text: &str) -> Result<Vec<ArrayDevice>, String> {
    text.split(',')
        .map(|entry| {
            let garbled = || format!("--nets entry '{entry}' is not LETTER=DRAIN/GATE");
            let (letter, nets) = entry.split_once('=').ok_or_else(garbled)?;
            let (drain, gate) = nets.split_once('/').ok_or_else(garbled)?;
            let mut letters = letter.chars();
            let letter = match (letters.next(), letters.next()) {
                (Some(c), None) => c,
                _ => return Err(garbled()),
            };
            let plain = |net: &str| !net.is_empty() && !net.contains(|c: char| c == '=' || c == '/' || c.is_whitespace());
            if !plain(drain) || !plain(gate) {
                return Err(garbled());
            }
            Ok(ArrayDevice::new(letter, drain, gate))
        })
        .collect()
}

fn draw_mos(args: &[String]) -> Result<String, String> {
    let options = Options::parse(args, &["kind", "w", "l", "fingers", "tie", "out", "kit"])?;
    let mut mos = unit(&options)?;
    match options.get("tie").unwrap_or("body") {
        "body" => {}
        "none" => mos = mos.without_body_tie(),
        other => return Err(format!("--tie '{other}' is neither body nor none")),
    }
    let mut cell = mos.cell();
    cell.normalize();
    written(&cell, &options)
}

fn draw_mirror(args: &[String]) -> Result<String, String> {
    let options = Options::parse(
        args,
        &["kind", "w", "l", "fingers", "ratio", "order", "dummies", "out", "kit"],
    )?;
    let unit = unit(&options)?;
    let ratio = parse_ratio(options.require("ratio")?)?;
    let order = match options.require("order")? {
        "cc" => Order::CommonCentroid,
        "id" => Order::Interdigitated,
        other => return Err(format!("--order '{other}' is neither cc nor id")),
    };
    let mirror = Mirror::new(unit, &ratio, dummies(&options)?, order).map_err(|e| e.to_string())?;
    written(&mirror.cell(), &options)
}

fn draw_pair(args: &[String]) -> Result<String, String> {
    let options = Options::parse(args, &["kind", "w", "l", "fingers", "style", "dummies", "out", "kit"])?;
    let unit = unit(&options)?;
    let style = match options.require("style")? {
        "id" => PairStyle::Interdigitated,
        "cc" => PairStyle::CommonCentroid,
        other => return Err(format!("--style '{other}' is neither id nor cc")),
    };
    let pair = DiffPair::new(unit, style, dummies(&options)?).map_err(|e| e.to_string())?;
    written(&pair.cell(), &options)
}

fn draw_array(args: &[String]) -> Result<String, String> {
    let options = Options::parse(
        args,
        &["kind", "w", "l", "fingers", "rows", "nets", "dummies", "out", "kit"],
    )?;
    let unit = unit(&options)?;
    let rows_text = options.require("rows")?;
    let rows: Vec<&str> = rows_text.split(',').collect();
    if rows.iter().any(|row| row.is_empty()) {
        return Err(format!("--rows '{rows_text}' holds an empty row"));
    }

    // one device per letter, with drain dx and gate gx
    let mut devices = match options.get("nets") {
        Some(text) => parse_nets(text)?,
        None => rows
            .iter()
            .flat_map(|row| row.chars())
            .collect::<BTreeSet<char>>()
            .into_iter()
            .map(ArrayDevice::own)
            .collect(),
    };
    devices.sort_by_key(|device| device.letter);

    let array = DeviceArray::new(unit, &rows, devices, dummies(&options)?).map_err(|e| e.to_string())?;
    written(&array.cell(), &options)
}

/// One cell's lines: "CELL: pass", or each of its failures
fn check_one(path: &Path, expected: Option<&str>, alone: bool) -> Result<String, Vec<String>> {
    if !path.is_file() {
        return Err(vec![format!("{}: no such file", path.display())]);
    }
    let layout = read_gds(path).map_err(|e| vec![e])?;
    if let Some(name) = expected.filter(|&name| name != layout.name) {
        return Err(vec![format!(
            "{}: holds the cell '{}' instead of '{name}'",
            path.display(),
            layout.name
        )]);
    }
    inspect::check(&layout, alone)?;
    Ok(format!("{}: pass", layout.name))
}

/// `check [--alone] CELL.gds ...` or `check --sweep DIR`
fn check(args: &[String]) -> Result<String, Error> {
    let mut alone = false;
    let mut sweep_dir: Option<PathBuf> = None;
    let mut files: Vec<PathBuf> = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--alone" if alone => return Err("--alone is given twice".to_string().into()),
            "--alone" => alone = true,
            "--sweep" if sweep_dir.is_some() => return Err("--sweep is given twice".to_string().into()),
            "--sweep" => {
                let dir = rest
                    .next()
                    .filter(|v| !v.starts_with("--"))
                    .ok_or_else(|| "--sweep needs a folder".to_string())?;
                sweep_dir = Some(PathBuf::from(dir));
            }
            flag if flag.starts_with("--") => return Err(format!("unknown argument '{flag}'").into()),
            file => files.push(PathBuf::from(file)),
        }
    }

    // Each sweep cell is checked with `alone` exactly when the sweep drew it
    // through `sweep::bare`.
    let jobs: Vec<(PathBuf, Option<String>, bool)> = match sweep_dir {
        Some(_) if alone => {
            return Err("--alone is not given with --sweep, which decides it for each cell".to_string().into())
        }
        Some(_) if !files.is_empty() => {
            return Err("check takes either --sweep DIR or GDS files, not both".to_string().into())
        }
        Some(dir) => {
            if !dir.is_dir() {
                return Err(Error::Failed {
                    report: String::new(),
                    message: format!("check --sweep: {} is not a folder", dir.display()),
                });
            }
            let bare: Vec<String> = sweep::bare_transistors().iter().map(|m| sweep::bare(m).name).collect();
            sweep::cells()
                .into_iter()
                .map(|cell| {
                    let path = dir.join(format!("{}.gds", cell.name));
                    let alone = bare.contains(&cell.name);
                    (path, Some(cell.name), alone)
                })
                .collect()
        }
        None if files.is_empty() => return Err("check needs a GDS file or --sweep DIR".to_string().into()),
        None => files.into_iter().map(|path| (path, None, alone)).collect(),
    };

    let mut report = String::new();
    let mut failures: Vec<String> = Vec::new();
    let mut failed = 0;
    for (path, expected, alone) in &jobs {
        match check_one(path, expected.as_deref(), *alone) {
            Ok(line) => report.push_str(&format!("{line}\n")),
            Err(lines) => {
                failed += 1;
                for line in lines {
                    report.push_str(&format!("{line}\n"));
                    failures.push(line);
                }
            }
        }
    }
    if failed == 0 {
        return Ok(report);
    }
    Err(Error::Failed {
        report,
        message: format!(
            "check failed for {failed} of {} cells:\n{}",
            jobs.len(),
            failures.join("\n")
        ),
    })
}

/// `estimate FILE.toml`: the floorplan's area as the library draws it
fn estimate_file(args: &[String]) -> Result<String, Error> {
    let (file, rest) = args
        .split_first()
        .filter(|(file, _)| !file.starts_with("--"))
        .ok_or_else(|| "estimate needs a floorplan file".to_string())?;
    Options::parse(rest, &["kit"])?;

    let failed = |message: String| Error::Failed {
        report: String::new(),
        message: format!("estimate {file}: {message}"),
    };
    if !Path::new(file).is_file() {
        return Err(failed("no such file".into()));
    }
    let text = std::fs::read_to_string(file).map_err(|e| failed(e.to_string()))?;
    let plan = estimate(&text).map_err(failed)?;
    Ok(plan.report())
}
