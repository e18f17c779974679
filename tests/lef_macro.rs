//! The MACRO line of every LEF has no semicolon after the name, and the mend
//! of lef21's output touches that line alone.

use std::fs;
use std::path::Path;

use stitchcells::emit::lef::{library, mend_macro_line, to_string};
use stitchcells::sweep;

const CASE_CELL: &str = "nfet_w420_l150_f2";

fn case_text() -> String {
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/macro_semicolon.lef");
    fs::read_to_string(case).unwrap()
}

/// Indexes of the lines in which two texts differ; both keep their line count
fn changed_lines(before: &str, after: &str) -> Vec<usize> {
    let (a, b): (Vec<&str>, Vec<&str>) = (
        before.split_inclusive('\n').collect(),
        after.split_inclusive('\n').collect(),
    );
    assert_eq!(a.len(), b.len(), "the mend changed the number of lines");
    (0..a.len()).filter(|&i| a[i] != b[i]).collect()
}

#[test]
fn every_macro_line_has_no_semicolon() {
    for cell in sweep::cells() {
        let text = to_string(&cell).unwrap();
        let macros: Vec<&str> = text
            .lines()
            .filter(|l| l.split_whitespace().next() == Some("MACRO"))
            .collect();
        assert_eq!(macros, [format!("MACRO {}", cell.name)], "{}", cell.name);
    }
}

#[test]
fn mend_changes_the_macro_line_alone() {
    for cell in sweep::cells() {
        let raw = library(&cell).unwrap().to_string().unwrap();
        let mended = to_string(&cell).unwrap();
        let changed = changed_lines(&raw, &mended);
        assert_eq!(changed.len(), 1, "{}: lines {changed:?} changed", cell.name);
        let line = mended.split_inclusive('\n').nth(changed[0]).unwrap();
        assert_eq!(line, format!("MACRO {}\n", cell.name));
    }
}

#[test]
fn case_is_mended_on_its_macro_line() {
    let case = case_text();
    let mended = mend_macro_line(&case, CASE_CELL).unwrap();
    assert_eq!(changed_lines(&case, &mended), [3]);
    assert!(mended.contains(&format!("\nMACRO {CASE_CELL}\n")));
}

#[test]
fn unexpected_output_is_refused() {
    let case = case_text();
    let refused = |text: &str, name: &str| match mend_macro_line(text, name) {
        Ok(_) => panic!("mended {name}: {text}"),
        Err(e) => e.to_string(),
    };

    // No MACRO line at all
    let message = refused("VERSION 5.8 ;\nEND LIBRARY\n", CASE_CELL);
    assert!(message.contains("has 0 lines"), "{message}");

    // Already without the semicolon, as a newer lef21 would write it
    let newer = mend_macro_line(&case, CASE_CELL).unwrap();
    let message = refused(&newer, CASE_CELL);
    assert!(message.contains(&format!("'MACRO {CASE_CELL}'")), "{message}");

    // The MACRO line of another name
    let message = refused(&case, "nfet_w420_l150_f1");
    assert!(message.contains("not the expected"), "{message}");

    // Two macros
    let twice = format!("{case}{}", case.lines().skip(3).collect::<Vec<_>>().join("\n"));
    let message = refused(&twice, CASE_CELL);
    assert!(message.contains("has 2 lines"), "{message}");

    // A name that is not one token
    for name in ["", "two words", "semi;colon"] {
        let message = refused(&case, name);
        assert!(message.contains("is not one token"), "{message}");
    }
}
