use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use stitchcells::cell::Cell;
use stitchcells::connect::{read_gds, Label, Layout};
use stitchcells::emit::gds;
use stitchcells::geom::{Nm, Rect};
use stitchcells::inspect::{check, inspect};
use stitchcells::sweep;
use stitchcells::tech::Layer;
use stitchcells::{Mos, MosKind, RingKind};

/// Folder under the system temp folder, removed when dropped
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Self {
        let dir =
            std::env::temp_dir().join(format!("stitchcells-check-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
    }

    fn gds(&self, cell: &Cell) -> PathBuf {
        let path = self.0.join(format!("{}.gds", cell.name));
        gds::write_dated(cell, &path, gds::default_date()).unwrap();
        path
    }

    /// Every sweep cell written as DIR/NAME.gds
    fn sweep(name: &str) -> Self {
        let scratch = Scratch::new(name);
        for cell in sweep::cells() {
            scratch.gds(&cell);
        }
        scratch
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_stitchcells"))
        .args(args)
        .output()
        .expect("the binary starts")
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

fn passes(args: &[&str]) -> String {
    let output = run(args);
    assert!(
        output.status.success(),
        "{args:?}: {}",
        text(&output.stderr)
    );
    text(&output.stdout)
}

/// Stdout and stderr of a command that must fail
fn fails(args: &[&str]) -> (String, String) {
    let output = run(args);
    assert!(
        !output.status.success(),
        "{args:?} passed: {}",
        text(&output.stdout)
    );
    (text(&output.stdout), text(&output.stderr))
}

fn path_text(path: &Path) -> &str {
    path.to_str().unwrap()
}

// Sweep cells

#[test]
fn every_sweep_cell_passes_with_sweep() {
    let dir = Scratch::sweep("sweep");
    let stdout = passes(&["check", "--sweep", path_text(&dir.0)]);
    for cell in sweep::cells() {
        assert!(
            stdout.contains(&format!("{}: pass\n", cell.name)),
            "{stdout}"
        );
    }
    assert_eq!(stdout.lines().count(), sweep::cells().len());
}

#[test]
fn every_sweep_cell_passes_as_a_single_file() {
    let dir = Scratch::sweep("files");
    let bare: Vec<String> = sweep::bare_transistors()
        .iter()
        .map(|m| sweep::bare(m).name)
        .collect();
    for cell in sweep::cells() {
        let path = dir.0.join(format!("{}.gds", cell.name));
        let mut args = vec!["check"];
        if bare.contains(&cell.name) {
            args.push("--alone");
        }
        args.push(path_text(&path));
        assert_eq!(passes(&args), format!("{}: pass\n", cell.name));
    }
}

#[test]
fn bare_transistor_fails_without_alone() {
    let mos = Mos::new(MosKind::Nfet, 420, 150, 1).unwrap();
    let dir = Scratch::new("bare");
    let path = dir.gds(&sweep::bare(&mos));
    let (stdout, stderr) = fails(&["check", path_text(&path)]);
    let message = "nfet_w420_l150_f1_bare: the device g/d/s at (1.025, 0.575) um is not enclosed by a closed guard ring";
    assert_eq!(stdout, format!("{message}\n"));
    assert!(stderr.contains(message), "{stderr}");
}

// Guard ring

fn ringed() -> Cell {
    sweep::mos_in_rings(&Mos::new(MosKind::Nfet, 420, 150, 2).unwrap())
}

fn read_back(cell: &Cell, name: &str) -> Layout {
    let dir = Scratch::new(name);
    read_gds(&dir.gds(cell)).unwrap()
}

fn taps(cell: &Cell) -> Vec<usize> {
    (0..cell.shapes.len())
        .filter(|&i| cell.shapes[i].layer == Layer::Tap)
        .collect()
}

/// Index of the ring's left side, which ends nearest the left, and the
/// bottom edge of its top side
fn left_side(cell: &Cell) -> (usize, Nm) {
    let sides = taps(cell);
    assert_eq!(sides.len(), 4);
    let left = *sides
        .iter()
        .min_by_key(|&&i| cell.shapes[i].rect.x1)
        .unwrap();
    let top = sides.iter().map(|&i| cell.shapes[i].rect.y0).max().unwrap();
    (left, top)
}

fn open_channels(result: Result<(), Vec<String>>) -> usize {
    let failures = result.unwrap_err();
    assert!(
        failures
            .iter()
            .all(|f| f.contains("is not enclosed by a closed guard ring")),
        "{failures:?}"
    );
    failures.len()
}

#[test]
fn ringed_cell_passes_as_drawn() {
    assert_eq!(check(&read_back(&ringed(), "drawn"), false), Ok(()));
}

#[test]
fn ringed_cell_without_its_tap_fails() {
    let mut cell = ringed();
    cell.shapes.retain(|s| s.layer != Layer::Tap);
    let layout = read_back(&cell, "untapped");
    assert_eq!(open_channels(check(&layout, false)), 2);
    assert_eq!(check(&layout, true), Ok(()));
}

#[test]
fn ring_without_its_left_side_fails() {
    let mut cell = ringed();
    let (left, _) = left_side(&cell);
    cell.shapes.remove(left);
    assert_eq!(
        open_channels(check(&read_back(&cell, "three-sides"), false)),
        2
    );
}

#[test]
fn ring_with_a_gap_in_its_left_side_fails() {
    let mut cell = ringed();
    let (left, top) = left_side(&cell);

    // flush with the top side is still closed, and 5 nm short is open
    cell.shapes[left].rect.y1 = top;
    assert_eq!(check(&read_back(&cell, "flush"), false), Ok(()));
    cell.shapes[left].rect.y1 = top - 5;
    let failures = check(&read_back(&cell, "gap"), false).unwrap_err();
    assert_eq!(
        failures[0],
        "nfet_w420_l150_f2_ring: the device g/d/s at (1.025, 1.1) um is not enclosed by a closed guard ring"
    );
    assert_eq!(failures.len(), 2);
}

// Matched row

const L: Nm = 150;
const REGION: Nm = 280;

/// One strip of two devices sharing their source s, A A B B between a
/// dummy at each end that is asked for. Sources run down on local
/// interconnect to a bar, drains up, and each device's gates are joined by
/// poly above the strip. A tap ring encloses it all.
fn matched_row(left_dummy: bool, right_dummy: bool) -> Layout {
    let mut regions = vec!["s", "s", "da", "s", "db", "s", "s"];
    let mut gates = vec!["s", "ga", "ga", "gb", "gb", "s"];
    if !left_dummy {
        regions.remove(0);
        gates.remove(0);
    }
    if !right_dummy {
        regions.pop();
        gates.pop();
    }

    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut labels: Vec<Label> = Vec::new();
    let mut label = |text: &str, rect: Rect| {
        labels.push(Label {
            text: text.into(),
            layer: Layer::Li,
            x: rect.center_x(),
            y: rect.center_y(),
        });
    };
    let mut gate_spans: Vec<(&str, Nm, Nm)> = Vec::new();
    let mut x = 0;
    for (index, net) in regions.iter().enumerate() {
        let cut = Rect::at(x + 55, 125, 170, 170);
        shapes.push((Layer::Licon, cut));
        if *net == "s" {
            shapes.push((Layer::Li, Rect::new(cut.x0, -600, cut.x1, cut.y1 + 85)));
        } else {
            let column = Rect::new(cut.x0, cut.y0 - 85, cut.x1, 900);
            shapes.push((Layer::Li, column));
            label(net, column);
        }
        x += REGION;
        if let Some(&gate) = gates.get(index) {
            if gate == "s" {
                shapes.push((Layer::Poly, Rect::new(x, -600, x + L, 550)));
                shapes.push((Layer::Licon, Rect::at(x - 10, -600, 170, 170)));
            } else {
                shapes.push((Layer::Poly, Rect::new(x, -130, x + L, 1200)));
                match gate_spans.iter_mut().find(|(g, _, _)| *g == gate) {
                    Some(span) => span.2 = x + L,
                    None => gate_spans.push((gate, x, x + L)),
                }
            }
            x += L;
        }
    }
    shapes.push((Layer::Diff, Rect::new(0, 0, x, 420)));
    let source_bar = Rect::new(0, -600, x, -430);
    shapes.push((Layer::Li, source_bar));
    label("s", source_bar);
    for (gate, x0, x1) in gate_spans {
        shapes.push((Layer::Poly, Rect::new(x0, 1000, x1, 1200)));
        shapes.push((Layer::Licon, Rect::at(x0, 1015, 170, 170)));
        let pad = Rect::at(x0, 1000, 170, 200);
        shapes.push((Layer::Li, pad));
        label(gate, pad);
    }

    let inner = Rect::new(-300, -900, x + 300, 1500);
    let band = 290;
    for side in [
        Rect::new(inner.x0 - band, inner.y0 - band, inner.x1 + band, inner.y0),
        Rect::new(inner.x0 - band, inner.y1, inner.x1 + band, inner.y1 + band),
        Rect::new(inner.x0 - band, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, inner.x1 + band, inner.y1),
    ] {
        shapes.push((Layer::Tap, side));
    }
    Layout {
        name: "row".into(),
        shapes,
        labels,
    }
}

const LEFT: &str = "row: the matched row at y = 0 to 0.42 um has no dummy at its left end";
const RIGHT: &str = "row: the matched row at y = 0 to 0.42 um has no dummy at its right end";

#[test]
fn matched_row_reads_as_two_devices_and_two_dummies() {
    let report = inspect(&matched_row(true, true)).unwrap();
    assert_eq!(report.fingers.len(), 6);
    assert_eq!(report.dummies().count(), 2);
    let names: Vec<&str> = report.devices.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, ["ga/da/s", "gb/db/s"]);
    assert!(
        report.rows.len() == 1 && report.rows[0].matched,
        "{:?}",
        report.rows
    );
    assert!(report.open.is_empty());
}

#[test]
fn matched_row_needs_a_dummy_at_each_end() {
    assert_eq!(check(&matched_row(true, true), false), Ok(()));
    assert_eq!(
        check(&matched_row(false, false), false),
        Err(vec![LEFT.to_string(), RIGHT.to_string()])
    );
}

#[test]
fn matched_row_without_its_left_dummy_fails() {
    assert_eq!(
        check(&matched_row(false, true), false),
        Err(vec![LEFT.to_string()])
    );
    assert_eq!(
        check(&matched_row(false, true), true),
        Err(vec![LEFT.to_string()])
    );
}

#[test]
fn matched_row_without_its_right_dummy_fails() {
    assert_eq!(
        check(&matched_row(true, false), false),
        Err(vec![RIGHT.to_string()])
    );
    assert_eq!(
        check(&matched_row(true, false), true),
        Err(vec![RIGHT.to_string()])
    );
}

#[test]
fn region_with_licons_of_two_nets_fails() {
    // a licon of its own net at the top of the first region, above its source column
    let mut layout = matched_row(true, true);
    layout
        .shapes
        .push((Layer::Licon, Rect::at(55, 390, 170, 170)));
    layout
        .shapes
        .push((Layer::Li, Rect::new(55, 390, 225, 700)));
    let failures = check(&layout, false).unwrap_err();
    assert_eq!(failures.len(), 1, "{failures:?}");
    let message = "row: the diffusion at (0, 0) to (0.28, 0.42) um holds licons of 2 nets";
    assert!(failures[0].starts_with(message), "{failures:?}");
}

#[test]
fn unequal_centroids_are_unequal_in_both_orders() {
    let report = inspect(&matched_row(true, true)).unwrap();
    let a = report.device("ga/da/s").unwrap().centroid;
    let b = report.device("gb/db/s").unwrap().centroid;
    assert_ne!(a, b);
    assert_ne!(b, a);
    assert_eq!(a, a);
}

#[test]
fn ring_alone_has_no_transistor() {
    let ring = sweep::ring_alone(RingKind::Ptap, 2000);
    let layout = read_back(&ring, "ring-alone");
    assert_eq!(
        check(&layout, true),
        Err(vec![format!("{}: no transistor found", ring.name)])
    );
}

// Missing and unreadable files

#[test]
fn missing_gds_fails() {
    let dir = Scratch::new("missing");
    let absent = dir.0.join("absent.gds");
    let (stdout, stderr) = fails(&["check", path_text(&absent)]);
    assert_eq!(stdout, format!("{}: no such file\n", absent.display()));
    assert!(stderr.contains("check failed for 1 of 1 cells"), "{stderr}");
}

#[test]
fn unreadable_gds_fails() {
    let (stdout, stderr) = fails(&["check", "tests/cases/garbled_gds.bin"]);
    assert!(
        stdout.starts_with("tests/cases/garbled_gds.bin: cannot read GDS"),
        "{stdout}"
    );
    assert!(stderr.contains("cannot read GDS"), "{stderr}");
}

#[test]
fn sweep_with_a_missing_or_unreadable_cell_fails() {
    let dir = Scratch::sweep("sweep-broken");
    let cells = sweep::cells();
    let missing = dir.0.join(format!("{}.gds", cells[0].name));
    let garbled = dir.0.join(format!("{}.gds", cells[cells.len() - 1].name));
    fs::remove_file(&missing).unwrap();
    fs::copy("tests/cases/garbled_gds.bin", &garbled).unwrap();

    let (stdout, stderr) = fails(&["check", "--sweep", path_text(&dir.0)]);
    assert!(
        stdout.contains(&format!("{}: no such file\n", missing.display())),
        "{stdout}"
    );
    assert!(
        stdout.contains(&format!("{}: cannot read GDS", garbled.display())),
        "{stdout}"
    );
    assert!(
        stderr.contains(&format!("check failed for 2 of {} cells", cells.len())),
        "{stderr}"
    );
}

#[test]
fn sweep_cell_under_another_name_fails() {
    let dir = Scratch::sweep("sweep-renamed");
    let cells = sweep::cells();
    let wrong = dir.0.join(format!("{}.gds", cells[1].name));
    gds::write_dated(&cells[0], &wrong, gds::default_date()).unwrap();

    let (stdout, _) = fails(&["check", "--sweep", path_text(&dir.0)]);
    let expected = format!(
        "{}: holds the cell '{}' instead of '{}'",
        wrong.display(),
        cells[0].name,
        cells[1].name
    );
    assert!(stdout.contains(&expected), "{stdout}");
}

#[test]
fn check_arguments_refused() {
    let (_, stderr) = fails(&["check"]);
    assert!(
        stderr.contains("check needs a GDS file or --sweep DIR"),
        "{stderr}"
    );
    let (_, stderr) = fails(&["check", "--alone", "--sweep", "build/gds"]);
    assert!(
        stderr.contains("--alone is not given with --sweep"),
        "{stderr}"
    );
    let (_, stderr) = fails(&["check", "--sweep"]);
    assert!(stderr.contains("--sweep needs a folder"), "{stderr}");
    let (_, stderr) = fails(&["check", "--sweep", "nofolder"]);
    assert!(stderr.contains("nofolder is not a folder"), "{stderr}");
    let (_, stderr) = fails(&["check", "--strict", "cell.gds"]);
    assert!(stderr.contains("unknown argument '--strict'"), "{stderr}");
}

// Matched cells of the sweep

fn mirror_cell() -> Cell {
    let mirror = sweep::mirrors()
        .into_iter()
        .find(|m| m.name() == "mirror_nfet_w420_l150_f2_1to2_cc")
        .unwrap();
    mirror.cell()
}

/// Removes the poly of the dummies at one end of a row: those on the
/// source net whose centre lies on that side of the cell's centre
fn without_dummy(mut cell: Cell, left: bool) -> Cell {
    let middle = cell.bbox().unwrap().center_x();
    let before = cell.shapes.len();
    cell.shapes.retain(|s| {
        !(s.layer == Layer::Poly && s.net.as_deref() == Some("s") && (s.rect.center_x() < middle) == left)
    });
    assert!(cell.shapes.len() < before, "no dummy poly found");
    cell
}

#[test]
fn mirror_passes_as_drawn() {
    assert_eq!(check(&read_back(&mirror_cell(), "mirror"), false), Ok(()));
}

#[test]
fn mirror_without_its_ring_fails() {
    let mut cell = mirror_cell();
    cell.shapes.retain(|s| s.layer != Layer::Tap);
    // two dummies and three units of two fingers
    assert_eq!(open_channels(check(&read_back(&cell, "mirror-unringed"), false)), 8);
}

#[test]
fn mirror_with_one_side_of_its_ring_cut_fails() {
    let mut cell = mirror_cell();
    let (left, top) = left_side(&cell);
    cell.shapes[left].rect.y1 = top - 5;
    assert_eq!(open_channels(check(&read_back(&cell, "mirror-cut"), false)), 8);
}

#[test]
fn mirror_without_either_end_dummy_fails() {
    for (left, side) in [(true, "left"), (false, "right")] {
        let cell = without_dummy(mirror_cell(), left);
        let failures = check(&read_back(&cell, &format!("mirror-{side}")), false).unwrap_err();
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].contains(&format!("no dummy at its {side} end")), "{failures:?}");
    }
}

#[test]
fn pfet_without_its_n_tap_ring_fails_inside_its_p_tap_ring() {
    // the outer p-tap ring is closed, but the body of a pfet is its n-well,
    // which only the inner n-tap ring ties
    let mirror = sweep::mirrors()
        .into_iter()
        .find(|m| m.name() == "mirror_pfet_w420_l150_f2_1to2_cc")
        .unwrap();
    let mut cell = mirror.cell();
    assert_eq!(check(&read_back(&cell, "pfet-mirror"), false), Ok(()));
    let ntap: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Nsdm)
        .map(|s| s.rect)
        .collect();
    cell.shapes
        .retain(|s| !(s.layer == Layer::Tap && ntap.iter().any(|n| n.contains(&s.rect))));
    assert_eq!(open_channels(check(&read_back(&cell, "pfet-unringed"), false)), 8);
}
