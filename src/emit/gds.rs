//! GDS view through gds21, one flat structure per cell.
//!
//! gds21 stamps the current time into the library and every structure, so
//! no two builds would give the same bytes. Both are overwritten with one
//! fixed date: the Unix epoch, or the time given by SOURCE_DATE_EPOCH.

use std::env;
use std::io;
use std::path::Path;

use chrono::{DateTime, NaiveDateTime};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem,
};

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::Purpose;

/// The variable of <https://reproducible-builds.org/specs/source-date-epoch/>
pub const SOURCE_DATE_EPOCH: &str = "SOURCE_DATE_EPOCH";

/// Latest accepted date, 9999-12-31 23:59:59 UTC: GDS stores the year as a
/// 16-bit number, and readers expect four digits
const LAST_SECOND: u64 = 253_402_300_799;

/// Date written when SOURCE_DATE_EPOCH is not set: 1970-01-01 00:00:00 UTC
pub fn default_date() -> NaiveDateTime {
    DateTime::UNIX_EPOCH.naive_utc()
}

/// Reads a SOURCE_DATE_EPOCH value: a whole number of seconds since
/// 1970-01-01 00:00:00 UTC, in decimal digits only, as `date +%s` prints it
pub fn parse_source_date_epoch(text: &str) -> Result<NaiveDateTime, String> {
    let digits = text.strip_prefix('-').unwrap_or(text);
    if digits.is_empty() || !digits.bytes().all(|b| b.is_ascii_digit()) {
        return Err(format!(
            "{SOURCE_DATE_EPOCH} '{text}' is not a whole number of seconds since 1970-01-01 00:00:00 UTC"
        ));
    }
    if digits.len() != text.len() {
        return Err(format!(
            "{SOURCE_DATE_EPOCH} '{text}' is before 1970-01-01 00:00:00 UTC"
        ));
    }
    let too_late = || {
        format!("{SOURCE_DATE_EPOCH} '{text}' is after 9999-12-31 23:59:59 UTC, which GDS cannot hold")
    };
    let seconds: u64 = text.parse().map_err(|_| too_late())?;
    if seconds > LAST_SECOND {
        return Err(too_late());
    }
    let date = DateTime::from_timestamp(seconds as i64, 0).ok_or_else(too_late)?;
    Ok(date.naive_utc())
}

/// The date of this build: SOURCE_DATE_EPOCH where it is set, else the
/// default date. A value that is set but not valid is an error.
pub fn build_date() -> io::Result<NaiveDateTime> {
    match env::var_os(SOURCE_DATE_EPOCH) {
        None => Ok(default_date()),
        Some(value) => {
            let text = value.to_str().ok_or_else(|| {
                io::Error::other(format!(
                    "{SOURCE_DATE_EPOCH} {value:?} is not a whole number of seconds since 1970-01-01 00:00:00 UTC"
                ))
            })?;
            parse_source_date_epoch(text).map_err(io::Error::other)
        }
    }
}

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

/// The cell's library, with `date` as every modification and access date
pub fn library(cell: &Cell, date: NaiveDateTime) -> GdsLibrary {
    let dates = GdsDateTimes {
        modified: date,
        accessed: date,
    };
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = dates.clone();
    for shape in &cell.shapes {
        structure
            .elems
            .push(boundary(shape.layer.gds(Purpose::Drawing), &shape.rect));
    }
    for pin in &cell.pins {
        structure
            .elems
            .push(boundary(pin.layer.gds(Purpose::Pin), &pin.rect));
        let (layer, texttype) = pin.layer.gds(Purpose::Label);
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(pin.rect.center_x() as i32, pin.rect.center_y() as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("stitchcells");
    library.dates = dates;
    library.structs.push(structure);
    library
}

/// Writes the cell's GDS dated by `date`
pub fn write_dated(cell: &Cell, path: &Path, date: NaiveDateTime) -> io::Result<()> {
    library(cell, date)
        .save(path)
        .map_err(|e| io::Error::other(format!("{}: {e:?}", path.display())))
}

/// Writes the cell's GDS dated by this build's date (see [build_date])
pub fn write(cell: &Cell, path: &Path) -> io::Result<()> {
    write_dated(cell, path, build_date()?)
}
