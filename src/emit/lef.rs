//! LEF abstract through lef21: a block whose port pins cover their nets'
//! metal, with every other piece of metal under OBS.

use std::io;

use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::Layer;

fn decimal(value: Nm) -> Decimal {
    Decimal::new(value, 3).normalize()
}

fn rect_geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

/// Rectangles grouped by routing layer, bottom layer first
fn by_layer<'a>(items: impl Iterator<Item = (Layer, &'a Rect)>) -> Vec<LefLayerGeometries> {
    let mut groups: Vec<(Layer, Vec<LefGeometry>)> = Vec::new();
    for (layer, rect) in items {
        match groups.iter_mut().find(|(l, _)| *l == layer) {
            Some((_, list)) => list.push(rect_geometry(rect)),
            None => groups.push((layer, vec![rect_geometry(rect)])),
        }
    }
    groups.sort_by_key(|(layer, _)| *layer);
    groups
        .into_iter()
        .map(|(layer, geometries)| LefLayerGeometries {
            layer_name: layer.lef_name().unwrap_or_default().to_string(),
            geometries,
            ..Default::default()
        })
        .collect()
}

fn pin_use(net: &str) -> LefPinUse {
    match net {
        "vss" => LefPinUse::Ground,
        "vdd" => LefPinUse::Power,
        _ => LefPinUse::Signal,
    }
}

/// Ports are drawn on metal 1 and above; local interconnect stays under OBS
fn pin_layer(layer: Layer) -> bool {
    layer.is_metal() && layer != Layer::Li
}

pub fn library(cell: &Cell) -> io::Result<LefLibrary> {
    let bbox = cell
        .bbox()
        .ok_or_else(|| io::Error::other(format!("{}: cell has no shapes", cell.name)))?;
    let mut abstract_ = LefMacro::new(cell.name.clone());
    abstract_.class = Some(LefMacroClass::Block { tp: None });
    abstract_.origin = Some(LefPoint::new(decimal(-bbox.x0), decimal(-bbox.y0)));
    abstract_.size = Some((decimal(bbox.width()), decimal(bbox.height())));

    let offered = |layer: Layer| cell.pin_layer.map_or(pin_layer(layer), |top| layer == top);
    for port in &cell.ports {
        let shapes = cell
            .shapes
            .iter()
            .filter(|s| offered(s.layer) && s.net.as_deref() == Some(port.as_str()))
            .map(|s| (s.layer, &s.rect));
        let layers = by_layer(shapes);
        if layers.is_empty() {
            continue;
        }
        abstract_.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(pin_use(port)),
            ..Default::default()
        });
    }

    let mut obstruction: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|s| s.layer.is_metal())
        .filter(|s| cell.pin_layer.is_none_or(|top| s.layer == top))
        .filter(|s| {
            !offered(s.layer)
                || !s
                    .net
                    .as_ref()
                    .is_some_and(|net| cell.ports.contains(net))
        })
        .map(|s| (s.layer, s.rect))
        .collect();
    // below the pin layer, the whole outline
    if let Some(top) = cell.pin_layer {
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5] {
            if layer < top {
                obstruction.push((layer, bbox));
            }
        }
    }
    abstract_.obs = by_layer(obstruction.iter().map(|(layer, rect)| (*layer, rect)));

    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.macros.push(abstract_);
    Ok(library)
}

/// The cell's LEF text, with the MACRO line mended (see [mend_macro_line])
pub fn to_string(cell: &Cell) -> io::Result<String> {
    let text = library(cell)?
        .to_string()
        .map_err(|e| io::Error::other(format!("{}: {e:?}", cell.name)))?;
    mend_macro_line(&text, &cell.name)
}

/// Drops the semicolon that lef21 writes after a macro's name.
///
/// lef21 0.2 writes `MACRO name ;`, but the LEF reference has no semicolon
/// after the name, and OpenROAD's parser stops there (LEFPARS-1) and discards
/// the whole file. Upstream lef21 removed it in 2024, but no release on
/// crates.io carries it yet (neither 0.2.0 nor 3.0.0-pre.2). Only the MACRO line
/// is changed; any other output of lef21, such as a MACRO line already without
/// the semicolon after an upgrade, is an error, so an unmended file is never
/// written. Remove this once lef21 writes the line itself.
pub fn mend_macro_line(text: &str, name: &str) -> io::Result<String> {
    let fail = |why: String| io::Error::other(format!("{name}: LEF from lef21 {why}"));
    if name.is_empty() || name.contains(|c: char| c.is_whitespace() || c == ';') {
        return Err(fail(format!("cannot be mended: macro name '{name}' is not one token")));
    }
    let written = format!("MACRO {name} ;");
    let mut mended = String::with_capacity(text.len());
    let mut found = 0;
    for line in text.split_inclusive('\n') {
        let is_macro = line.split_whitespace().next() == Some("MACRO");
        if !is_macro {
            mended.push_str(line);
            continue;
        }
        // lef21 ends the line with " ; " and a newline; the whole line is replaced
        if line.trim_end() != written {
            return Err(fail(format!(
                "has the line '{}', not the expected '{written}'",
                line.trim_end()
            )));
        }
        found += 1;
        mended.push_str(&format!("MACRO {name}\n"));
    }
    if found != 1 {
        return Err(fail(format!("has {found} lines '{written}', not one")));
    }
    Ok(mended)
}
