//! Two builds write the same bytes: GDS dates come from SOURCE_DATE_EPOCH or a
//! fixed default, never from the clock.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::thread;
use std::time::Duration;

use chrono::{DateTime, NaiveDateTime};
use gds21::GdsLibrary;
use stitchcells::emit::gds::{default_date, parse_source_date_epoch, SOURCE_DATE_EPOCH};

const VIEWS: [&str; 3] = ["gds", "lef", "spice"];

/// 2023-11-14 22:13:20 UTC
const SOME_EPOCH: &str = "1700000000";

/// Fresh folder under the system temp folder, removed when dropped
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Self {
        let dir = std::env::temp_dir().join(format!(
            "stitchcells-reproducible-{name}-{}",
            std::process::id()
        ));
        let _ = fs::remove_dir_all(&dir);
        assert!(!dir.exists(), "{} is not fresh", dir.display());
        Scratch(dir)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// Runs `stitchcells build --out DIR`, with SOURCE_DATE_EPOCH set to `epoch`
/// or removed, whatever the test's own environment holds
fn build(out: &Path, epoch: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_stitchcells"));
    command.args(["build", "--out", out.to_str().unwrap()]);
    match epoch {
        Some(value) => command.env(SOURCE_DATE_EPOCH, value),
        None => command.env_remove(SOURCE_DATE_EPOCH),
    };
    command.output().expect("the binary starts")
}

fn built(name: &str, epoch: Option<&str>) -> Scratch {
    let out = Scratch::new(name);
    let output = build(&out.0, epoch);
    assert!(
        output.status.success(),
        "build into {} failed: {}",
        out.0.display(),
        String::from_utf8_lossy(&output.stderr)
    );
    out
}

/// Every file under `dir` by its path relative to `dir`, with its bytes
fn files(dir: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    fn walk(root: &Path, dir: &Path, found: &mut BTreeMap<PathBuf, Vec<u8>>) {
        for entry in fs::read_dir(dir).unwrap_or_else(|e| panic!("{}: {e}", dir.display())) {
            let path = entry.unwrap().path();
            if path.is_dir() {
                walk(root, &path, found);
            } else {
                let bytes = fs::read(&path).unwrap();
                found.insert(path.strip_prefix(root).unwrap().to_path_buf(), bytes);
            }
        }
    }
    let mut found = BTreeMap::new();
    walk(dir, dir, &mut found);
    found
}

/// Every way in which two output folders differ; an empty folder is one
fn differences(a: &Path, b: &Path) -> Vec<String> {
    let (left, right) = (files(a), files(b));
    let mut found = Vec::new();
    for (dir, list) in [(a, &left), (b, &right)] {
        if list.is_empty() {
            found.push(format!("{} holds no files", dir.display()));
        }
    }
    for (path, bytes) in &left {
        match right.get(path) {
            None => found.push(format!("{} is only in {}", path.display(), a.display())),
            Some(other) if other != bytes => {
                let at = bytes.iter().zip(other).position(|(x, y)| x != y);
                found.push(format!(
                    "{} differs (first at byte {}, lengths {} and {})",
                    path.display(),
                    at.unwrap_or(bytes.len().min(other.len())),
                    bytes.len(),
                    other.len()
                ));
            }
            Some(_) => {}
        }
    }
    for path in right.keys().filter(|p| !left.contains_key(*p)) {
        found.push(format!("{} is only in {}", path.display(), b.display()));
    }
    found
}

fn assert_same(a: &Path, b: &Path) {
    let found = differences(a, b);
    assert!(found.is_empty(), "builds differ:\n{}", found.join("\n"));
}

/// The files of one view, which the build must have written
fn view_files(dir: &Path, view: &str) -> Vec<PathBuf> {
    let list: Vec<PathBuf> = files(dir)
        .into_keys()
        .filter(|p| p.extension().is_some_and(|e| e == view))
        .collect();
    assert!(!list.is_empty(), "{} has no .{view} file", dir.display());
    list
}

fn epoch_date(seconds: i64) -> NaiveDateTime {
    DateTime::from_timestamp(seconds, 0).unwrap().naive_utc()
}

/// Every GDS in the folder carries `date` in its library and every structure
fn assert_gds_dated(dir: &Path, date: NaiveDateTime) {
    for path in view_files(dir, "gds") {
        let library = GdsLibrary::load(dir.join(&path)).unwrap();
        let mut dates = vec![&library.dates];
        dates.extend(library.structs.iter().map(|s| &s.dates));
        for d in dates {
            assert_eq!((d.modified, d.accessed), (date, date), "{}", path.display());
        }
    }
}

#[test]
fn two_builds_write_the_same_bytes() {
    let first = built("first", None);
    // Past the next whole second, so that a clock date would differ
    thread::sleep(Duration::from_millis(1100));
    let second = built("second", None);

    for view in VIEWS {
        view_files(&first.0, view);
    }
    assert_same(&first.0, &second.0);
    assert_gds_dated(&first.0, default_date());
}

#[test]
fn source_date_epoch_sets_the_date() {
    let first = built("epoch-first", Some(SOME_EPOCH));
    thread::sleep(Duration::from_millis(1100));
    let second = built("epoch-second", Some(SOME_EPOCH));
    assert_same(&first.0, &second.0);
    assert_gds_dated(&first.0, epoch_date(1_700_000_000));

    // Against the default date, every GDS differs, and nothing else does
    let default = built("epoch-default", None);
    let found = differences(&first.0, &default.0);
    let mut expected: Vec<String> = view_files(&first.0, "gds")
        .iter()
        .map(|p| p.display().to_string())
        .collect();
    let mut changed: Vec<String> = found
        .iter()
        .map(|line| line.split(" differs").next().unwrap().to_string())
        .collect();
    expected.sort();
    changed.sort();
    assert_eq!(changed, expected, "{}", found.join("\n"));
}

#[test]
fn garbled_source_date_epoch_fails() {
    let garbled = ["1.5", "", "abc", "+5", " 1700000000", "1700000000\n", "1700000000s", "1e9", "0x10", "-"];
    for value in garbled {
        let out = Scratch::new("garbled");
        let output = build(&out.0, Some(value));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "SOURCE_DATE_EPOCH '{value}' was accepted");
        assert!(
            stderr.contains(&format!("SOURCE_DATE_EPOCH '{value}' is not a whole number of seconds")),
            "SOURCE_DATE_EPOCH '{value}': {stderr}"
        );
        assert!(!out.0.exists(), "SOURCE_DATE_EPOCH '{value}' still wrote {}", out.0.display());
    }

    // Whole numbers that no GDS date can hold
    for (value, why) in [
        ("-5", "is before 1970-01-01"),
        ("253402300800", "is after 9999-12-31"),
        ("99999999999999999999999", "is after 9999-12-31"),
    ] {
        let out = Scratch::new("out-of-range");
        let output = build(&out.0, Some(value));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "SOURCE_DATE_EPOCH '{value}' was accepted");
        assert!(stderr.contains(&format!("SOURCE_DATE_EPOCH '{value}' {why}")), "{stderr}");
        assert!(!out.0.exists());
    }
}

#[test]
fn source_date_epoch_values() {
    assert_eq!(parse_source_date_epoch("0"), Ok(default_date()));
    assert_eq!(parse_source_date_epoch(SOME_EPOCH), Ok(epoch_date(1_700_000_000)));
    assert_eq!(parse_source_date_epoch("253402300799"), Ok(epoch_date(253_402_300_799)));
    assert_eq!(parse_source_date_epoch("007"), Ok(epoch_date(7)));
    assert!(parse_source_date_epoch("253402300800").is_err());
    assert!(parse_source_date_epoch("-0").is_err());
}

/// The comparison itself catches a changed byte, a file on one side and an
/// empty folder
#[test]
fn differences_are_found() {
    let a = Scratch::new("compare-a");
    let b = Scratch::new("compare-b");
    fs::create_dir_all(a.0.join("lef")).unwrap();
    fs::create_dir_all(b.0.join("lef")).unwrap();
    assert_eq!(differences(&a.0, &b.0).len(), 2, "two empty folders");

    fs::write(a.0.join("lef/x.lef"), "MACRO x\n").unwrap();
    fs::write(b.0.join("lef/x.lef"), "MACRO x\n").unwrap();
    assert!(differences(&a.0, &b.0).is_empty());

    fs::write(b.0.join("lef/x.lef"), "MACRO y\n").unwrap();
    let found = differences(&a.0, &b.0);
    assert!(found.len() == 1 && found[0].contains("x.lef differs"), "{found:?}");

    fs::write(b.0.join("lef/x.lef"), "MACRO x\n").unwrap();
    fs::create_dir_all(b.0.join("gds")).unwrap();
    fs::write(b.0.join("gds/x.gds"), "").unwrap();
    let found = differences(&a.0, &b.0);
    assert!(found.len() == 1 && found[0].contains("is only in"), "{found:?}");
}
