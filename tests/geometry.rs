use std::fs;
use std::path::PathBuf;

use stitchcells::connect::read_gds;
use stitchcells::emit::gds;
use stitchcells::geom::GRID;
use stitchcells::inspect::{inspect, Centroid, Report};
use stitchcells::prims::array::{DeviceArray, SOURCE};
use stitchcells::sweep;

/// A folder of its own for each test, because the tests run in parallel
/// and write cells of the same names
fn scratch(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("stitchcells-geometry-{}-{test}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// Each matched cell's GDS as written, read back and inspected
fn drawn(array: &DeviceArray, test: &str) -> Report {
    let cell = array.cell();
    let path = scratch(test).join(format!("{}.gds", cell.name));
    gds::write_dated(&cell, &path, gds::default_date()).unwrap();
    let layout = read_gds(&path).unwrap();
    inspect(&layout).unwrap_or_else(|e| panic!("{}: {e:?}", cell.name))
}

/// The centroid of each device of the array, found by its nets' labels
fn centroids(array: &DeviceArray, report: &Report) -> Result<Vec<(String, Centroid)>, String> {
    let mut list = Vec::new();
    for device in &array.devices {
        let mut sides = [device.drain.as_str(), SOURCE];
        sides.sort_unstable();
        let name = format!("{}/{}/{}", device.gate, sides[0], sides[1]);
        let found = report
            .device(&name)
            .ok_or_else(|| format!("{}: no device {name} in the GDS", array.name))?;
        list.push((name, found.centroid));
    }
    if report.devices.len() != array.devices.len() {
        return Err(format!(
            "{}: {} devices in the GDS, {} drawn",
            array.name,
            report.devices.len(),
            array.devices.len()
        ));
    }
    Ok(list)
}

/// Two centroids coincide when they round to one point of the 5 nm grid:
/// each coordinate differs by less than half a grid step. Sums are kept
/// exact, as area times twice the centre.
fn coincide(a: &Centroid, b: &Centroid) -> bool {
    let limit = GRID as i128 * a.area * b.area;
    (a.x2 * b.area - b.x2 * a.area).abs() < limit && (a.y2 * b.area - b.y2 * a.area).abs() < limit
}

fn apart(list: &[(String, Centroid)]) -> Vec<String> {
    let (first, reference) = &list[0];
    list.iter()
        .skip(1)
        .filter(|(_, c)| !coincide(reference, c))
        .map(|(name, c)| format!("{name} at {c} against {first} at {reference}"))
        .collect()
}

#[test]
fn centroids_of_common_centroid_cells_coincide() {
    let mut checked = 0;
    for array in sweep::matched().iter().filter(|a| a.common_centroid()) {
        let report = drawn(array, "centroids");
        let list = centroids(array, &report).unwrap();
        assert_eq!(apart(&list), Vec::<String>::new(), "{}", array.name);
        checked += 1;
    }
    // three common-centroid nfet mirrors, one pfet, four pairs and the four-device array
    assert_eq!(checked, 9);
}

#[test]
fn a_dummy_sits_at_each_end_of_every_matched_row() {
    for array in sweep::matched() {
        let report = drawn(&array, "dummies");
        let matched: Vec<_> = report.rows.iter().filter(|r| r.matched).collect();
        assert_eq!(matched.len(), array.rows.len(), "{}", array.name);
        for row in matched {
            for &index in &row.strips {
                let fingers = &report.strips[index].fingers;
                let first = &report.fingers[fingers[0]];
                let last = &report.fingers[fingers[fingers.len() - 1]];
                assert!(first.is_dummy() && last.is_dummy(), "{}: strip {index}", array.name);
            }
        }
    }
}

#[test]
fn an_interdigitated_row_of_unequal_halves_is_seen_apart() {
    // ABB places the diode's unit at one end, one unit pitch from the
    // output's centroid, which the comparison must report
    let mirror = sweep::mirrors()
        .into_iter()
        .find(|m| m.name() == "mirror_nfet_w420_l150_f2_1to2_id")
        .unwrap()
        .array()
        .unwrap();
    assert!(!mirror.common_centroid());
    let list = centroids(&mirror, &drawn(&mirror, "apart")).unwrap();
    assert_eq!(apart(&list).len(), 1);
}

fn at(x_nm: i128, y_nm: i128, area: i128) -> Centroid {
    Centroid {
        area,
        x2: area * 2 * x_nm,
        y2: area * 2 * y_nm,
    }
}

#[test]
fn coincide_holds_within_half_a_grid_step_in_both_orders() {
    let reference = at(1000, 500, 3);
    for other in [at(1002, 500, 7), at(998, 502, 5)] {
        assert!(coincide(&reference, &other) && coincide(&other, &reference));
    }
    // half a step (2.5 nm) apart is apart, in x and in y, either way round
    let half = Centroid { area: 2, x2: 2 * 2 * 1000 + 10, y2: 2 * 2 * 500 };
    let half_y = Centroid { area: 2, x2: 2 * 2 * 1000, y2: 2 * 2 * 500 - 10 };
    for other in [half, half_y] {
        assert!(!coincide(&reference, &other) && !coincide(&other, &reference));
    }
}

#[test]
fn a_device_missing_from_the_gds_is_an_error() {
    let mut mirror = sweep::matched().remove(0);
    let report = drawn(&mirror, "missing");
    mirror.devices[1].drain = "nowhere".into();
    let error = centroids(&mirror, &report).unwrap_err();
    assert!(error.contains("no device in/nowhere/s"), "{error}");
}
