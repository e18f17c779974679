//! Writers for the cell's three views.

pub mod gds;
pub mod lef;
pub mod spice;

use std::fs;
use std::io;
use std::path::Path;

use crate::cell::Cell;

/// Writes DIR/gds/CELL.gds, DIR/lef/CELL.lef and DIR/spice/CELL.spice.
/// A SOURCE_DATE_EPOCH that is not valid fails before anything is written.
pub fn write_views(cell: &Cell, dir: &Path) -> io::Result<()> {
    let date = gds::build_date()?;
    let lef = lef::to_string(cell)?;
    for sub in ["gds", "lef", "spice"] {
        fs::create_dir_all(dir.join(sub))?;
    }
    gds::write_dated(cell, &dir.join("gds").join(format!("{}.gds", cell.name)), date)?;
    fs::write(dir.join("lef").join(format!("{}.lef", cell.name)), lef)?;
    fs::write(
        dir.join("spice").join(format!("{}.spice", cell.name)),
        spice::to_string(cell),
    )?;
    Ok(())
}
