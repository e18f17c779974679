use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};
use stitchcells::sweep;

const TAP: (i16, i16) = (65, 44);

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

    /// Name of the one cell written here, found by listing the GDS folder
    fn only_cell(&self) -> String {
        let names: Vec<String> = fs::read_dir(self.0.join("gds"))
            .expect("the GDS folder is written")
            .map(|entry| entry.unwrap().path())
            .filter_map(|path| Some(path.file_name()?.to_str()?.strip_suffix(".gds")?.to_string()))
            .collect();
        assert_eq!(names.len(), 1, "expected one cell, found {names:?}");
        let cell = names[0].clone();
        assert!(self.has_views(&cell), "{cell} lacks a view");
        cell
    }

    /// GDS layers and datatypes of the boundaries of the one cell written here
    fn gds_layers(&self) -> Vec<(i16, i16)> {
        let path = self.0.join("gds").join(format!("{}.gds", self.only_cell()));
        let library = GdsLibrary::load(&path).expect("the GDS reads back");
        library
            .structs
            .iter()
            .flat_map(|s| &s.elems)
            .filter_map(|element| match element {
                GdsElement::GdsBoundary(b) => Some((b.layer, b.datatype)),
                _ => None,
            })
            .collect()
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

    let tie = |value: &str| {
        refused(&["mos", "--kind", "nfet", "--w", "0.42", "--l", "0.15", "--fingers", "1", "--tie", value])
    };
    let stderr = tie("bodies");
    assert!(stderr.contains("--tie 'bodies' is neither body nor none"), "{stderr}");
    let stderr = tie("");
    assert!(stderr.contains("--tie '' is neither body nor none"), "{stderr}");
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
    assert!(out.only_cell().starts_with("pfet"));
}

#[test]
fn mos_tie_option_draws_or_drops_the_tap() {
    for kind in ["nfet", "pfet"] {
        let args = ["mos", "--kind", kind, "--w", "0.42", "--l", "0.15", "--fingers", "2"];
        let draw = |name: &str, tie: &[&str]| {
            let out = Scratch::new(&format!("{kind}-{name}"));
            let output = run(&[&args[..], tie, &["--out", out.0.to_str().unwrap()]].concat());
            assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
            out.gds_layers()
        };

        let default = draw("default", &[]);
        let tied = draw("body", &["--tie", "body"]);
        let untied = draw("none", &["--tie", "none"]);
        assert!(default.contains(&TAP), "{kind} without --tie has no tap");
        assert!(tied.contains(&TAP), "{kind} with --tie body has no tap");
        assert!(!untied.contains(&TAP), "{kind} with --tie none has a tap");
        assert!(untied.contains(&(65, 20)), "{kind} with --tie none has no diffusion");
    }
}
