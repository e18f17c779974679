//! Command line: build the sweep's views, list the sweep, or draw one transistor.

use std::path::PathBuf;

use crate::cell::MosKind;
use crate::emit::write_views;
use crate::geom::parse_um;
use crate::prims::mos::Mos;
use crate::sweep;
use crate::tech::Kit;

pub const USAGE: &str = "usage: stitchcells build [--out DIR] [--kit sky130]
       stitchcells sweep [--kit sky130]
       stitchcells mos --kind nfet|pfet --w UM --l UM --fingers N [--tie body|none] [--out DIR] [--kit sky130]";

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
pub fn run(args: &[String]) -> Result<String, String> {
    let (command, rest) = args
        .split_first()
        .ok_or_else(|| "no command given".to_string())?;
    match command.as_str() {
        "build" => {
            let options = Options::parse(rest, &["out", "kit"])?;
            let out = options.out();
            let mut report = String::new();
            for cell in sweep::cells() {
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
        "mos" => {
            let options =
                Options::parse(rest, &["kind", "w", "l", "fingers", "tie", "out", "kit"])?;
            let kind = match options.require("kind")? {
                "nfet" => MosKind::Nfet,
                "pfet" => MosKind::Pfet,
                other => return Err(format!("--kind '{other}' is neither nfet nor pfet")),
            };
            let w = parse_um(options.require("w")?).map_err(|e| format!("--w {e}"))?;
            let l = parse_um(options.require("l")?).map_err(|e| format!("--l {e}"))?;
            let fingers_text = options.require("fingers")?;
            let fingers: u32 = fingers_text
                .parse()
                .map_err(|_| format!("--fingers '{fingers_text}' is not a whole number"))?;
            let mut mos = Mos::new(kind, w, l, fingers).map_err(|e| e.to_string())?;
            match options.get("tie").unwrap_or("body") {
                "body" => {}
                "none" => mos = mos.without_body_tie(),
                other => return Err(format!("--tie '{other}' is neither body nor none")),
            }
            let cell = mos.cell();
            let mut placed = cell.clone();
            placed.normalize();
            write_views(&placed, &options.out()).map_err(|e| e.to_string())?;
            Ok(format!("{:<28} {:>9.3} um2\n", cell.name, cell.area_um2()))
        }
        "help" | "--help" | "-h" => Ok(format!("{USAGE}\n")),
        other => Err(format!("unknown command '{other}'")),
    }
}
