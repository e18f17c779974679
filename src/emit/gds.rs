//! GDS view through gds21, one flat structure per cell.

use std::io;
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::Purpose;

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

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(cell.name.clone());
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
    library.structs.push(structure);
    library
}

pub fn write(cell: &Cell, path: &Path) -> io::Result<()> {
    library(cell)
        .save(path)
        .map_err(|e| io::Error::other(format!("{}: {e:?}", path.display())))
}
