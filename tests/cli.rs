use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

use stitchcells::sweep;

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_stitchcells"))
        .args(args)
        .output()
        .expect("the binary starts")
}

/// Runs a command that must fail and returns its stderr
fn refused(args: &[&str]) -> String {
    let output = run(args);
    assert!(!output.status.success(), "{args:?} succeeded");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// Output folder under the system temp folder, removed when dropped
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Self {
        let dir = std::env::temp_dir().join(format!("stitchcells-cli-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        Scratch(dir)
    }

    fn has_views(&self, cell: &str) -> bool {
        ["gds", "lef", "spice"]
            .iter()
            .all(|view| self.0.join(view).join(format!("{cell}.{view}")).is_file())
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

#[test]
fn command_missing_or_unknown() {
    assert!(refused(&[]).contains("no command"));
    assert!(refused(&["route"]).contains("unknown command 'route'"));
}

#[test]
fn options_malformed() {
    assert!(refused(&["build", "--out"]).contains("--out needs a value"));
    assert!(refused(&["build", "--size", "3"]).contains("--size"));
    assert!(refused(&["sweep", "--kit", "nokit"]).contains("nokit"));
}

#[test]
fn mos_values_refused() {
    let mos = |w: &str, fingers: &str| {
        refused(&["mos", "--kind", "nfet", "--w", w, "--l", "0.15", "--fingers", fingers])
    };

    let stderr = mos("0.415", "1");
    assert!(stderr.contains("w: ") && stderr.contains("0.42"), "{stderr}");

    let stderr = mos("abc", "1");
    assert!(stderr.contains("--w 'abc' is not a length"), "{stderr}");

    let stderr = mos("0.42", "two");
    assert!(stderr.contains("--fingers 'two' is not a whole number"), "{stderr}");
}

#[test]
fn build_writes_every_sweep_cell() {
    let out = Scratch::new("build");
    let output = run(&["build", "--out", out.0.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in sweep::cells() {
        assert!(out.has_views(&cell.name), "{} lacks a view", cell.name);
    }
}

#[test]
fn mos_writes_its_views() {
    let out = Scratch::new("mos");
    let args = ["mos", "--kind", "pfet", "--w", "1", "--l", "0.5", "--fingers", "3"];
    let output = run(&[&args[..], &["--out", out.0.to_str().unwrap()]].concat());
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(out.has_views("pfet_w1000_l500_f3"));
}
