use std::fs;
use std::path::Path;

use stitchcells::sweep;

/// Name and ports of each `[[cell]]` block, in file order
fn listed_cells(text: &str) -> Result<Vec<(String, String)>, String> {
    let mut blocks: Vec<(Option<String>, Option<String>)> = Vec::new();
    let mut in_cell = false;
    for line in text.lines().map(str::trim) {
        if line.starts_with('[') {
            in_cell = line == "[[cell]]";
            if in_cell {
                blocks.push((None, None));
            }
            continue;
        }
        let Some(block) = blocks.last_mut().filter(|_| in_cell) else {
            continue;
        };
        if let Some((key, value)) = line.split_once('=') {
            let value = value.trim().trim_matches('"').to_string();
            match key.trim() {
                "name" => block.0 = Some(value),
                "ports" => block.1 = Some(value),
                _ => {}
            }
        }
    }
    blocks
        .into_iter()
        .enumerate()
        .map(|(index, block)| match block {
            (Some(name), Some(ports)) => Ok((name, ports)),
            _ => Err(format!("[[cell]] block {} lacks a name or ports line", index + 1)),
        })
        .collect()
}

/// Compares the file's cells with the expected names and ports, in order
fn check_cells(text: &str, expected: &[(String, String)]) -> Result<(), String> {
    let listed = listed_cells(text)?;
    if listed.len() != expected.len() {
        return Err(format!("{} cells listed, {} expected", listed.len(), expected.len()));
    }
    for (index, (found, wanted)) in listed.iter().zip(expected).enumerate() {
        if found != wanted {
            return Err(format!("cell {}: found {found:?}, expected {wanted:?}", index + 1));
        }
    }
    Ok(())
}

fn pair(name: &str, ports: &str) -> (String, String) {
    (name.to_string(), ports.to_string())
}

#[test]
fn prims_config_lists_the_sweep() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/prims.toml");
    let text = fs::read_to_string(path).unwrap();
    let expected: Vec<_> = sweep::cells()
        .iter()
        .map(|c| pair(&c.name, &c.ports.join(" ")))
        .collect();
    check_cells(&text, &expected).unwrap();
}

#[test]
fn check_cells_catches_faults() {
    let expected = [pair("nfet_a", "d g s b"), pair("ring_a", "vss")];
    let good = "[[spec]]\nname = \"drive\"\n\n[[cell]]\nname = \"nfet_a\"\nports = \"d g s b\"\n\n[[cell]]\nname = \"ring_a\"\nports = \"vss\"\n";
    assert_eq!(check_cells(good, &expected), Ok(()));

    // garbled ports line, a missing cell, ports and cells out of order
    let garbled = good.replace("ports = \"vss\"", "port = \"vss\"");
    let missing = "[[cell]]\nname = \"nfet_a\"\nports = \"d g s b\"\n";
    let ports_swapped = good.replace("d g s b", "d s g b");
    let cells_swapped = "[[cell]]\nname = \"ring_a\"\nports = \"vss\"\n\n[[cell]]\nname = \"nfet_a\"\nports = \"d g s b\"\n";
    for text in [garbled.as_str(), missing, ports_swapped.as_str(), cells_swapped] {
        assert!(check_cells(text, &expected).is_err(), "{text}");
    }
}
