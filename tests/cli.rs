use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};
use stitchcells::emit::spice;
use stitchcells::{sweep, ArrayDevice, Cell, DeviceArray, DiffPair, Mirror, Mos, MosKind, Order, PairStyle};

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
    assert!(refused(&["build", "--cells", "block"]).contains("--cells takes all or sweep, not 'block'"));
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
fn build_of_the_sweep_leaves_the_block_out() {
    let out = Scratch::new("build_sweep");
    let output = run(&["build", "--cells", "sweep", "--out", out.0.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in sweep::cells() {
        assert!(out.has_views(&cell.name), "{} lacks a view", cell.name);
    }
    assert!(!out.0.join("gds").join("cccdta.gds").exists(), "the block was written");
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

/// The least unit of the sweep's matched cells: W 0.42 um, L 0.15 um, two fingers
const UNIT: [&str; 8] = ["--kind", "nfet", "--w", "0.42", "--l", "0.15", "--fingers", "2"];

fn least_unit(kind: MosKind) -> Mos {
    Mos::new(kind, 420, 150, 2).unwrap()
}

/// Runs a drawing command into a fresh folder and returns the folder and stdout
fn drawn(name: &str, args: &[&str]) -> (Scratch, String) {
    let out = Scratch::new(name);
    let output = run(&[args, &["--out", out.0.to_str().unwrap()]].concat());
    assert!(output.status.success(), "{args:?}: {}", String::from_utf8_lossy(&output.stderr));
    (out, String::from_utf8_lossy(&output.stdout).into_owned())
}

/// The cell must be the one written, under its library name, with its SPICE
/// view and the report line that `mos` prints
fn assert_written(out: &Scratch, stdout: &str, cell: &Cell) {
    assert_eq!(out.only_cell(), cell.name);
    assert_eq!(stdout, format!("{:<28} {:>9.3} um2\n", cell.name, cell.area_um2()));
    let path = out.0.join("spice").join(format!("{}.spice", cell.name));
    assert_eq!(fs::read_to_string(path).unwrap(), spice::to_string(cell));
}

fn with_unit<'a>(command: &'a str, rest: &[&'a str]) -> Vec<&'a str> {
    [&[command][..], &UNIT[..], rest].concat()
}

#[test]
fn usage_names_the_matched_commands() {
    let output = run(&["help"]);
    let text = String::from_utf8_lossy(&output.stdout);
    for command in ["mirror", "pair", "array"] {
        assert!(text.contains(&format!("stitchcells {command} --kind")), "{text}");
    }
}

#[test]
fn mirror_writes_its_views() {
    let (out, stdout) = drawn("mirror-cc", &with_unit("mirror", &["--ratio", "1:2", "--order", "cc"]));
    let mirror = Mirror::new(least_unit(MosKind::Nfet), &[1, 2], 1, Order::CommonCentroid).unwrap();
    assert_eq!(mirror.name(), "mirror_nfet_w420_l150_f2_1to2_cc");
    assert_written(&out, &stdout, &mirror.cell());

    let args = ["mirror", "--kind", "pfet", "--w", "1", "--l", "0.5", "--fingers", "4"];
    let rest = ["--ratio", "1:2:4", "--order", "id", "--dummies", "2"];
    let (out, stdout) = drawn("mirror-id", &[&args[..], &rest[..]].concat());
    let unit = Mos::new(MosKind::Pfet, 1000, 500, 4).unwrap();
    let mirror = Mirror::new(unit, &[1, 2, 4], 2, Order::Interdigitated).unwrap();
    assert_written(&out, &stdout, &mirror.cell());

    // one dummy is the default, and the name carries no count for it
    let (out, stdout) = drawn(
        "mirror-d1",
        &with_unit("mirror", &["--ratio", "1:2", "--order", "cc", "--dummies", "1"]),
    );
    let mirror = Mirror::new(least_unit(MosKind::Nfet), &[1, 2], 1, Order::CommonCentroid).unwrap();
    assert_written(&out, &stdout, &mirror.cell());
}

#[test]
fn pair_writes_its_views() {
    let (out, stdout) = drawn("pair-id", &with_unit("pair", &["--style", "id"]));
    let pair = DiffPair::new(least_unit(MosKind::Nfet), PairStyle::Interdigitated, 1).unwrap();
    assert_eq!(pair.name(), "pair_nfet_w420_l150_f2_id");
    assert_written(&out, &stdout, &pair.cell());

    let args = ["pair", "--kind", "pfet", "--w", "0.42", "--l", "0.15", "--fingers", "4"];
    let (out, stdout) = drawn("pair-cc", &[&args[..], &["--style", "cc", "--dummies", "3"]].concat());
    let unit = Mos::new(MosKind::Pfet, 420, 150, 4).unwrap();
    let pair = DiffPair::new(unit, PairStyle::CommonCentroid, 3).unwrap();
    assert_written(&out, &stdout, &pair.cell());
}

#[test]
fn array_writes_its_views() {
    // the sweep's four-device array, nets named after the letters
    let (out, stdout) = drawn("array-own", &with_unit("array", &["--rows", "ABCD,DCBA"]));
    let array = &sweep::arrays()[0];
    assert_eq!(array.name, "array_nfet_w420_l150_f2_ABCD_DCBA");
    assert_written(&out, &stdout, &array.cell());

    // nets given out of letter order still give the ports in letter order
    let (out, stdout) = drawn(
        "array-nets",
        &with_unit("array", &["--rows", "AB,BA", "--nets", "B=in/in,A=out/in"]),
    );
    let devices = vec![ArrayDevice::new('A', "out", "in"), ArrayDevice::new('B', "in", "in")];
    let array = DeviceArray::new(least_unit(MosKind::Nfet), &["AB", "BA"], devices, 1).unwrap();
    assert_written(&out, &stdout, &array.cell());
}

#[test]
fn matched_values_refused_by_the_library() {
    let args = ["mirror", "--kind", "nfet", "--w", "0.42", "--l", "0.15", "--fingers", "3"];
    let stderr = refused(&[&args[..], &["--ratio", "1:2", "--order", "cc"]].concat());
    assert!(stderr.contains("fingers: a mirror unit of 3 fingers"), "{stderr}");

    let args = ["pair", "--kind", "nfet", "--w", "0.42", "--l", "0.15", "--fingers", "3"];
    let stderr = refused(&[&args[..], &["--style", "id"]].concat());
    assert!(stderr.contains("fingers: a pair unit of 3 fingers"), "{stderr}");

    let stderr = refused(&with_unit("array", &["--rows", "AB", "--nets", "A=da/ga"]));
    assert!(stderr.contains("rows: letter 'B' in row 'AB' names no device"), "{stderr}");
    let stderr = refused(&with_unit("array", &["--rows", "A", "--nets", "A=da/ga,B=db/gb"]));
    assert!(stderr.contains("devices: device 'B' is placed in no row"), "{stderr}");

    let stderr = refused(&with_unit("mirror", &["--ratio", "1:0", "--order", "cc"]));
    assert!(stderr.contains("ratio: "), "{stderr}");
    let stderr = refused(&with_unit("mirror", &["--ratio", "1:1:1", "--order", "cc"]));
    assert!(stderr.contains("ratio: no common-centroid row"), "{stderr}");

    for command in [
        with_unit("mirror", &["--ratio", "1:2", "--order", "id", "--dummies", "0"]),
        with_unit("pair", &["--style", "cc", "--dummies", "0"]),
        with_unit("array", &["--rows", "AB", "--dummies", "0"]),
    ] {
        let stderr = refused(&command);
        assert!(stderr.contains("dummies: 0"), "{stderr}");
    }

    let stderr = refused(&with_unit("pair", &["--style", "id", "--kit", "nokit"]));
    assert!(stderr.contains("nokit"), "{stderr}");
}

#[test]
fn garbled_options_refused() {
    for ratio in ["1:x", "1", ":2", "1:", "1::2", "", "1:-2"] {
        let stderr = refused(&with_unit("mirror", &["--ratio", ratio, "--order", "cc"]));
        assert!(stderr.contains(&format!("--ratio '{ratio}' is not a ratio")), "{stderr}");
    }

    let stderr = refused(&with_unit("mirror", &["--ratio", "1:2", "--order", "ic"]));
    assert!(stderr.contains("--order 'ic' is neither cc nor id"), "{stderr}");
    let stderr = refused(&with_unit("pair", &["--style", "abba"]));
    assert!(stderr.contains("--style 'abba' is neither id nor cc"), "{stderr}");

    for rows in ["AB,,BA", ",AB", "AB,", ""] {
        let stderr = refused(&with_unit("array", &["--rows", rows]));
        assert!(stderr.contains(&format!("--rows '{rows}' holds an empty row")), "{stderr}");
    }

    for entry in ["A:da/ga", "A=da", "A=da-ga", "AB=da/ga", "=da/ga", "A=/ga", "A=da/", "A=da/ga/x", "A=d a/ga"] {
        let nets = format!("{entry},B=db/gb");
        let stderr = refused(&with_unit("array", &["--rows", "AB", "--nets", &nets]));
        assert!(stderr.contains(&format!("--nets entry '{entry}' is not LETTER=DRAIN/GATE")), "{stderr}");
    }

    let stderr = refused(&with_unit("pair", &["--style", "id", "--dummies", "one"]));
    assert!(stderr.contains("--dummies 'one' is not a whole number"), "{stderr}");
}

#[test]
fn matched_options_missing_twice_or_unknown() {
    let stderr = refused(&with_unit("mirror", &["--ratio", "1:2"]));
    assert!(stderr.contains("--order is missing"), "{stderr}");
    let stderr = refused(&with_unit("mirror", &["--order", "cc"]));
    assert!(stderr.contains("--ratio is missing"), "{stderr}");
    let stderr = refused(&with_unit("pair", &[]));
    assert!(stderr.contains("--style is missing"), "{stderr}");
    let stderr = refused(&with_unit("array", &[]));
    assert!(stderr.contains("--rows is missing"), "{stderr}");

    let stderr = refused(&with_unit("mirror", &["--ratio", "1:2", "--order", "cc", "--order", "id"]));
    assert!(stderr.contains("--order is given twice"), "{stderr}");
    let stderr = refused(&with_unit("array", &["--rows", "A", "--dummies", "1", "--dummies", "1"]));
    assert!(stderr.contains("--dummies is given twice"), "{stderr}");

    let stderr = refused(&with_unit("pair", &["--style", "id", "--ratio", "1:2"]));
    assert!(stderr.contains("unknown argument '--ratio'"), "{stderr}");
    let stderr = refused(&with_unit("mirror", &["--ratio", "1:2", "--order", "cc", "--tie", "none"]));
    assert!(stderr.contains("unknown argument '--tie'"), "{stderr}");
}

#[test]
fn matched_cells_drawn_twice_write_the_same_gds() {
    for (name, args) in [
        ("mirror", with_unit("mirror", &["--ratio", "1:2:4", "--order", "cc"])),
        ("pair", with_unit("pair", &["--style", "cc"])),
        ("array", with_unit("array", &["--rows", "ABC,CBA", "--nets", "A=x/y,B=y/y,C=z/y"])),
    ] {
        let (first, _) = drawn(&format!("{name}-first"), &args);
        let (second, _) = drawn(&format!("{name}-second"), &args);
        let cell = first.only_cell();
        assert_eq!(cell, second.only_cell());
        let gds = |out: &Scratch| fs::read(out.0.join("gds").join(format!("{cell}.gds"))).unwrap();
        assert_eq!(gds(&first), gds(&second), "{cell}");
    }
}
