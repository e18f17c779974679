//! Nets of a flat layout read back from its GDS: conductors that touch on
//! one layer, and cuts that join the layers above and below them.
//!
//! Diffusion carries no net here, because a gate splits it into source and
//! drain. A licon joins tap and poly to local interconnect but never
//! diffusion, and `inspect` gives each diffusion region the net of its licons.

use std::path::Path;

use gds21::{GdsElement, GdsLibrary};

use crate::geom::{Nm, Rect};
use crate::tech::{Layer, Purpose};

const LAYERS: [Layer; 19] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Poly,
    Layer::Npc,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via1,
    Layer::Met2,
    Layer::Via2,
    Layer::Met3,
    Layer::Via3,
    Layer::Met4,
    Layer::Via4,
    Layer::Met5,
];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
}

/// The drawn rectangles and labels of one flat cell
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

fn layer_of(layer: i16, datatype: i16, purpose: Purpose) -> Option<Layer> {
    LAYERS
        .iter()
        .copied()
        .find(|l| l.gds(purpose) == (layer, datatype))
}

fn rect_of(points: &[gds21::GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: Vec<Nm> = points[..4].iter().map(|p| p.x as Nm).collect();
    let ys: Vec<Nm> = points[..4].iter().map(|p| p.y as Nm).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let corner = |x: Nm, y: Nm| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1);
    let axis_aligned = xs.iter().zip(&ys).all(|(&x, &y)| corner(x, y))
        && (0..4).all(|i| xs[i] == xs[(i + 1) % 4] || ys[i] == ys[(i + 1) % 4]);
    (axis_aligned && rect.area() > 0).then_some(rect)
}

/// Reads the single flat structure of a GDS written by our generators.
/// Anything it cannot place on a known layer is an error, never skipped.
pub fn read_gds(path: &Path) -> Result<Layout, String> {
    let library = GdsLibrary::load(path)
        .map_err(|e| format!("{}: cannot read GDS ({e:?})", path.display()))?;
    let [structure] = library.structs.as_slice() else {
        return Err(format!(
            "{}: expected one flat structure, found {}",
            path.display(),
            library.structs.len()
        ));
    };
    let mut layout = Layout {
        name: structure.name.clone(),
        ..Default::default()
    };
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                if layer_of(b.layer, b.datatype, Purpose::Pin).is_some() {
                    continue;
                }
                let layer = layer_of(b.layer, b.datatype, Purpose::Drawing).ok_or_else(|| {
                    format!("{}: unknown layer {}/{}", path.display(), b.layer, b.datatype)
                })?;
                let rect = rect_of(&b.xy).ok_or_else(|| {
                    format!("{}: a shape on {layer:?} is not a rectangle", path.display())
                })?;
                layout.shapes.push((layer, rect));
            }
            GdsElement::GdsTextElem(t) => {
                let layer = layer_of(t.layer, t.texttype, Purpose::Label).ok_or_else(|| {
                    format!(
                        "{}: label '{}' on unknown layer {}/{}",
                        path.display(),
                        t.string,
                        t.layer,
                        t.texttype
                    )
                })?;
                layout.labels.push(Label {
                    text: t.string.clone(),
                    layer,
                    x: t.xy.x as Nm,
                    y: t.xy.y as Nm,
                });
            }
            other => {
                return Err(format!(
                    "{}: unexpected element {other:?} in a flat cell",
                    path.display()
                ))
            }
        }
    }
    Ok(layout)
}

fn is_conductor(layer: Layer) -> bool {
    matches!(
        layer,
        Layer::Tap | Layer::Poly | Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Met5
    )
}

/// Layers a cut joins
fn cut_joins(layer: Layer) -> Option<(&'static [Layer], Layer)> {
    match layer {
        Layer::Licon => Some((&[Layer::Tap, Layer::Poly], Layer::Li)),
        Layer::Mcon => Some((&[Layer::Li], Layer::Met1)),
        Layer::Via1 => Some((&[Layer::Met1], Layer::Met2)),
        Layer::Via2 => Some((&[Layer::Met2], Layer::Met3)),
        Layer::Via3 => Some((&[Layer::Met3], Layer::Met4)),
        Layer::Via4 => Some((&[Layer::Met4], Layer::Met5)),
        _ => None,
    }
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Net number of every shape; shapes that are neither conductor nor cut get None
pub fn nets(layout: &Layout) -> Vec<Option<usize>> {
    let shapes = &layout.shapes;
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    let join = |parent: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (find(parent, a), find(parent, b));
        if ra != rb {
            parent[ra] = rb;
        }
    };
    for i in 0..shapes.len() {
        let (layer_i, rect_i) = shapes[i];
        for j in (i + 1)..shapes.len() {
            let (layer_j, rect_j) = shapes[j];
            let same = layer_i == layer_j && is_conductor(layer_i) && rect_i.touches(&rect_j);
            let cut = |cut: Layer, other: Layer| {
                cut_joins(cut).is_some_and(|(below, above)| {
                    (below.contains(&other) || other == above) && rect_i.overlaps(&rect_j)
                })
            };
            if same || cut(layer_i, layer_j) || cut(layer_j, layer_i) {
                join(&mut parent, i, j);
            }
        }
    }
    (0..shapes.len())
        .map(|i| {
            let layer = shapes[i].0;
            (is_conductor(layer) || cut_joins(layer).is_some()).then(|| find(&mut parent, i))
        })
        .collect()
}

/// A ring drawn alone: every conductor and cut is one net, each cut lands
/// on both of its layers, and the port's label sits on that net's metal 1
pub fn check_single_net(layout: &Layout, port: &str) -> Result<(), String> {
    let net_of = nets(layout);
    let mut distinct: Vec<usize> = net_of.iter().flatten().copied().collect();
    distinct.sort_unstable();
    distinct.dedup();
    if distinct.len() != 1 {
        return Err(format!(
            "{}: {} separate nets where one is drawn",
            layout.name,
            distinct.len()
        ));
    }
    for (index, (layer, rect)) in layout.shapes.iter().enumerate() {
        if let Some((below, above)) = cut_joins(*layer) {
            let lands = |targets: &[Layer]| {
                layout
                    .shapes
                    .iter()
                    .enumerate()
                    .any(|(j, (l, r))| j != index && targets.contains(l) && r.contains(rect))
            };
            if !lands(below) || !lands(&[above]) {
                return Err(format!("{}: {layer:?} cut at {rect} does not land on both layers", layout.name));
            }
        }
    }
    let labels: Vec<&Label> = layout.labels.iter().filter(|l| l.text == port).collect();
    if labels.is_empty() {
        return Err(format!("{}: no label '{port}'", layout.name));
    }
    for label in labels {
        let on_metal = layout.shapes.iter().any(|(layer, rect)| {
            *layer == Layer::Met1
                && label.layer == Layer::Met1
                && rect.contains(&Rect::new(label.x, label.y, label.x, label.y))
        });
        if !on_metal {
            return Err(format!(
                "{}: label '{port}' at ({}, {}) nm is not on metal 1",
                layout.name, label.x, label.y
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn net_at(layout: &Layout, net_of: &[Option<usize>], layer: Layer, rect: Rect) -> usize {
        let index = layout.shapes.iter().position(|s| *s == (layer, rect)).unwrap();
        net_of[index].unwrap()
    }

    #[test]
    fn diffusion_does_not_join_its_contacts() {
        let source = Rect::at(40, 125, 170, 170);
        let drain = Rect::at(520, 125, 170, 170);
        let layout = Layout {
            name: "strip".into(),
            shapes: vec![
                (Layer::Diff, Rect::new(0, 0, 730, 420)),
                (Layer::Poly, Rect::new(290, -130, 440, 550)),
                (Layer::Licon, source),
                (Layer::Licon, drain),
                (Layer::Li, source.grow_xy(0, 85)),
                (Layer::Li, drain.grow_xy(0, 85)),
            ],
            labels: Vec::new(),
        };
        let net_of = nets(&layout);
        assert_eq!(net_of[0], None);
        assert_ne!(
            net_at(&layout, &net_of, Layer::Li, source.grow_xy(0, 85)),
            net_at(&layout, &net_of, Layer::Li, drain.grow_xy(0, 85))
        );
        assert_eq!(
            net_at(&layout, &net_of, Layer::Licon, source),
            net_at(&layout, &net_of, Layer::Li, source.grow_xy(0, 85))
        );
    }

    #[test]
    fn licon_joins_tap_and_poly_to_li() {
        let cut = Rect::at(60, 60, 170, 170);
        let layout = Layout {
            name: "cuts".into(),
            shapes: vec![
                (Layer::Tap, Rect::new(0, 0, 290, 290)),
                (Layer::Licon, cut),
                (Layer::Li, Rect::new(60, -20, 1000, 310)),
                (Layer::Licon, cut.translate(700, 0)),
                (Layer::Poly, Rect::new(710, 0, 990, 290)),
            ],
            labels: Vec::new(),
        };
        let net_of = nets(&layout);
        assert!(net_of.iter().all(|net| *net == net_of[0]), "{net_of:?}");
    }
}
