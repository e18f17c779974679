//! Wiring of a block over its tiles: every net rises from its tracks inside
//! the tiles to vertical metal 4 columns, and columns of one net that share
//! no track span are joined by a horizontal metal 5 trunk. Nothing below
//! metal 4 crosses a tile's ring, so the columns and trunks run over the
//! devices. Each via stack and strap is placed only where it keeps its
//! layer's spacing to every shape of another net already drawn.

use crate::cell::{Cell, Shape};
use crate::geom::{Nm, Rect};
use crate::route::{landing_width, via_stack, Axis};
use crate::tech::*;

/// Search step along a track and across the block
const STEP: Nm = 100;
/// Least length of a column, for the metal 4 area rule
const COLUMN_MIN: Nm = 1_000;

/// A track of a net inside a tile, where a via stack may land
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

impl Pin {
    fn y(&self) -> Nm {
        self.rect.center_y()
    }
}

/// Least space between two shapes of a layer, and whether shapes of one
/// net that touch may stand closer (metals do, cuts never)
fn rule(layer: Layer) -> Option<(Nm, bool)> {
    match layer {
        Layer::Met1 => Some((MET1_SPACE, true)),
        Layer::Met2 => Some((MET2_SPACE, true)),
        Layer::Met3 => Some((MET3_SPACE, true)),
        Layer::Met4 => Some((MET4_SPACE, true)),
        Layer::Met5 => Some((MET5_SPACE, true)),
        Layer::Via1 => Some((VIA1_SPACE, false)),
        Layer::Via2 => Some((VIA2_SPACE, false)),
        Layer::Via3 => Some((VIA3_SPACE, false)),
        Layer::Via4 => Some((VIA4_SPACE, false)),
        _ => None,
    }
}

/// Shapes of the layers that wiring draws on, in buckets of a coarse grid
pub struct Index {
    layers: Vec<(Layer, Vec<Shape>)>,
    /// Areas that the wiring's own layers, via 3 and up, never cover
    keepouts: Vec<Shape>,
}

/// Layers that the wiring draws over the tiles and a keep-out holds off
const OVER: [Layer; 4] = [Layer::Via3, Layer::Met4, Layer::Via4, Layer::Met5];

impl Index {
    pub fn new(cell: &Cell) -> Self {
        let mut index = Index {
            layers: Vec::new(),
            keepouts: Vec::new(),
        };
        for shape in &cell.shapes {
            index.add(shape.clone());
        }
        index
    }

    /// Keeps every net's via 3 and metal 4 and 5 off `area`, as over
    /// matched devices whose neighbours must see the same metal
    pub fn keep_out(&mut self, area: Rect) {
        self.keepouts.push(Shape {
            layer: Layer::Met4,
            rect: area,
            net: None,
        });
    }

    pub fn add(&mut self, shape: Shape) {
        if rule(shape.layer).is_none() {
            return;
        }
        match self.layers.iter_mut().find(|(l, _)| *l == shape.layer) {
            Some((_, list)) => list.push(shape),
            None => self.layers.push((shape.layer, vec![shape])),
        }
    }

    /// True when `rect` on `layer` for `net` keeps its spacing to every shape
    /// of another net, and to every shape of its own net that it does not
    /// touch
    pub fn clear(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        self.blocker(layer, rect, net).is_none()
    }

    /// The first shape that `rect` comes too close to
    pub fn blocker(&self, layer: Layer, rect: &Rect, net: &str) -> Option<&Shape> {
        if OVER.contains(&layer) {
            if let Some(area) = self.keepouts.iter().find(|area| area.rect.overlaps(rect)) {
                return Some(area);
            }
        }
        let (space, merges) = rule(layer)?;
        let (_, list) = self.layers.iter().find(|(l, _)| *l == layer)?;
        list.iter().find(|shape| {
            let other = &shape.rect;
            let dx = (other.x0 - rect.x1).max(rect.x0 - other.x1);
            let dy = (other.y0 - rect.y1).max(rect.y0 - other.y1);
            let own = shape.net.as_deref() == Some(net);
            if own && merges && dx <= 0 && dy <= 0 {
                return false;
            }
            if own && !merges && *other == *rect {
                return false;
            }
            dx < space && dy < space
        })
    }

    pub fn clear_all(&self, shapes: &[Shape]) -> bool {
        shapes
            .iter()
            .all(|s| self.clear(s.layer, &s.rect, s.net.as_deref().unwrap_or("")))
    }
}

/// Shapes of a via stack from `from` to `to` at (x, y). A pad between two
/// vias of the stack is drawn long enough along the track for its layer's
/// area rule.
pub fn stack_shapes(net: &str, (x, y): (Nm, Nm), from: Layer, to: Layer) -> Vec<Shape> {
    let mut scratch = Cell::new("stack");
    via_stack(&mut scratch, net, (x, y), from, to, Axis::Horizontal);
    for (layer, least) in [(Layer::Met2, MET2_AREA_MIN), (Layer::Met3, MET3_AREA_MIN)] {
        if layer == from || layer == to {
            continue;
        }
        let Some(pad) = scratch.bbox_of(&[layer]) else {
            continue;
        };
        let short = least - pad.area();
        if short > 0 {
            let grow = (short / pad.height() / 2 / GRID + 1) * GRID;
            scratch.draw_net(layer, pad.grow_xy(grow, 0), net);
        }
    }
    scratch.shapes
}

fn column_rect(x: Nm, (y0, y1): (Nm, Nm)) -> Rect {
    let width = landing_width(Layer::Met4);
    let half = width / 2;
    let (lo, hi) = (y0.min(y1) - half, y0.max(y1) + width - half);
    let short = COLUMN_MIN - (hi - lo);
    if short > 0 {
        let below = (short / 2 / GRID) * GRID;
        return Rect::new(x - half, lo - below, x + width - half, hi + short - below);
    }
    Rect::new(x - half, lo, x + width - half, hi)
}

/// One net's wiring as found: its shapes and the point where a port is labelled
pub struct Wiring {
    pub shapes: Vec<Shape>,
    pub label: (Layer, Rect),
}

/// Positions along a span, nearest to `near` first
pub fn candidates((lo, hi): (Nm, Nm), near: Nm) -> Vec<Nm> {
    let mut list = Vec::new();
    let mut x = lo.div_euclid(STEP) * STEP;
    while x <= hi {
        if x >= lo {
            list.push(x);
        }
        x += STEP;
    }
    list.sort_by_key(|x| (x - near).abs());
    list
}

/// Landing span of a pin: where the stack's widest pad stays on the track
fn span(pin: &Pin) -> (Nm, Nm) {
    let inset = 300;
    (pin.rect.x0 + inset, pin.rect.x1 - inset)
}

/// A column at x from the pins it lands on to `reach`, with the stacks
fn column_shapes(net: &str, x: Nm, pins: &[&Pin], reach: Option<Nm>) -> Vec<Shape> {
    let mut shapes = Vec::new();
    for pin in pins {
        shapes.extend(stack_shapes(net, (x, pin.y()), pin.layer, Layer::Met4));
    }
    let mut ys: Vec<Nm> = pins.iter().map(|p| p.y()).collect();
    ys.extend(reach);
    let (lo, hi) = (*ys.iter().min().expect("a pin"), *ys.iter().max().expect("a pin"));
    shapes.push(Shape {
        layer: Layer::Met4,
        rect: column_rect(x, (lo, hi)),
        net: Some(net.to_string()),
    });
    shapes
}

/// Finds the wiring of one net over the block and adds it to the index.
/// Pins whose spans share an x take one column; the others each take a
/// column of their own up or down to one metal 5 trunk, which a port always
/// takes (`trunk`). `bounds` holds every column and trunk inside the block.
pub fn route_net(index: &mut Index, net: &str, pins: &[Pin], bounds: Rect, trunk: bool) -> Result<Wiring, String> {
    if pins.is_empty() {
        return Err(format!("net {net} has no track to land on"));
    }
    // one column for all when their spans overlap
    let lo = pins.iter().map(|p| span(p).0).max().expect("a pin");
    let hi = pins.iter().map(|p| span(p).1).min().expect("a pin");
    let refs: Vec<&Pin> = pins.iter().collect();
    if lo <= hi && !trunk {
        for x in candidates((lo, hi), (lo + hi) / 2) {
            let shapes = column_shapes(net, x, &refs, None);
            if index.clear_all(&shapes) && shapes.iter().all(|s| bounds.contains(&s.rect)) {
                return Ok(commit(index, shapes, None));
            }
        }
    }

    // groups of pins that share a span, each with a column to the trunk
    let mut groups: Vec<Vec<&Pin>> = Vec::new();
    let mut sorted: Vec<&Pin> = pins.iter().collect();
    sorted.sort_by_key(|p| span(p).0);
    for pin in sorted {
        let joins = groups.last().is_some_and(|group| {
            let lo = group.iter().map(|p| span(p).0).chain([span(pin).0]).max().expect("a pin");
            let hi = group.iter().map(|p| span(p).1).chain([span(pin).1]).min().expect("a pin");
            lo <= hi
        });
        if joins {
            groups.last_mut().expect("a group").push(pin);
        } else {
            groups.push(vec![pin]);
        }
    }
    let mean_y = pins.iter().map(|p| p.y()).sum::<Nm>() / pins.len() as Nm;
    let trunk_half = MET5_WIDTH / 2;
    let ys = candidates((bounds.y0 + trunk_half, bounds.y1 - trunk_half), mean_y);
    for y in ys {
        let mut trial: Vec<Shape> = Vec::new();
        let mut xs: Vec<Nm> = Vec::new();
        let mut scratch_ok = true;
        for group in &groups {
            let lo = group.iter().map(|p| span(p).0).max().expect("a pin");
            let hi = group.iter().map(|p| span(p).1).min().expect("a pin");
            let found = candidates((lo, hi), (lo + hi) / 2).into_iter().find_map(|x| {
                let mut shapes = column_shapes(net, x, group, Some(y));
                shapes.extend(stack_shapes(net, (x, y), Layer::Met4, Layer::Met5));
                let fits = index.clear_all(&shapes)
                    && shapes.iter().all(|s| bounds.contains(&s.rect))
                    && shapes.iter().all(|s| {
                        trial
                            .iter()
                            .filter(|t| t.layer == s.layer)
                            .all(|t| t.rect.touches(&s.rect) || far(t.layer, &t.rect, &s.rect))
                    });
                fits.then_some((x, shapes))
            });
            match found {
                Some((x, shapes)) => {
                    xs.push(x);
                    trial.extend(shapes);
                }
                None => {
                    scratch_ok = false;
                    break;
                }
            }
        }
        if !scratch_ok {
            continue;
        }
        let x0 = xs.iter().min().expect("a column") - (VIA4 / 2 + MET5_ENC_VIA4);
        let mut x1 = xs.iter().max().expect("a column") + (VIA4 / 2 + MET5_ENC_VIA4);
        let least = MET5_AREA_MIN / MET5_WIDTH + GRID;
        if x1 - x0 < least {
            x1 = x0 + least;
        }
        let trunk = Rect::new(x0, y - trunk_half, x1, y + MET5_WIDTH - trunk_half);
        if !bounds.contains(&trunk) || !index.clear(Layer::Met5, &trunk, net) {
            continue;
        }
        trial.push(Shape {
            layer: Layer::Met5,
            rect: trunk,
            net: Some(net.to_string()),
        });
        return Ok(commit(index, trial, Some(trunk)));
    }
    // name what blocks each group at its middle, for the message
    let mut why = Vec::new();
    for group in &groups {
        let lo = group.iter().map(|p| span(p).0).max().expect("a pin");
        let hi = group.iter().map(|p| span(p).1).min().expect("a pin");
        let shapes = column_shapes(net, (lo + hi) / 2, group, None);
        let blocked: Vec<String> = shapes
            .iter()
            .filter_map(|s| index.blocker(s.layer, &s.rect, net).map(|b| (s, b)))
            .map(|(s, b)| format!("{:?} {} by {:?} of {:?}", s.layer, s.rect, b.rect, b.net))
            .collect();
        why.push(format!(
            "tracks at y {:?} span {} to {} nm, blocked: {}",
            group.iter().map(|p| p.y()).collect::<Vec<_>>(),
            lo,
            hi,
            blocked.join(", ")
        ));
    }
    Err(format!("net {net}: no column and trunk fit over the block ({})", why.join("; ")))
}

fn far(layer: Layer, a: &Rect, b: &Rect) -> bool {
    let (space, _) = rule(layer).unwrap_or((0, true));
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx >= space || dy >= space
}

fn commit(index: &mut Index, shapes: Vec<Shape>, trunk: Option<Rect>) -> Wiring {
    let label = match trunk {
        Some(rect) => (Layer::Met5, rect),
        None => {
            let column = shapes
                .iter()
                .find(|s| s.layer == Layer::Met4 && s.rect.height() >= COLUMN_MIN)
                .expect("a column");
            (Layer::Met4, column.rect)
        }
    };
    for shape in &shapes {
        index.add(shape.clone());
    }
    Wiring { shapes, label }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shape(layer: Layer, rect: Rect, net: &str) -> Shape {
        Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        }
    }

    #[test]
    fn spacing_to_another_net_is_kept_and_own_touching_shapes_merge() {
        let mut cell = Cell::new("t");
        cell.shapes.push(shape(Layer::Met2, Rect::new(0, 0, 1000, 140), "a"));
        let index = Index::new(&cell);
        let just_clear = Rect::new(0, 280, 1000, 420);
        let too_close = Rect::new(0, 275, 1000, 415);
        assert!(index.clear(Layer::Met2, &just_clear, "b"));
        assert!(!index.clear(Layer::Met2, &too_close, "b"));
        assert!(index.clear(Layer::Met2, &Rect::new(900, 0, 2000, 140), "a"));
        // an own shape that does not touch still needs the space
        assert!(!index.clear(Layer::Met2, &too_close, "a"));
    }

    #[test]
    fn cuts_of_one_net_keep_their_space() {
        let mut cell = Cell::new("t");
        cell.shapes.push(shape(Layer::Via1, Rect::at(0, 0, 150, 150), "a"));
        let index = Index::new(&cell);
        assert!(!index.clear(Layer::Via1, &Rect::at(150, 0, 150, 150), "a"));
        assert!(index.clear(Layer::Via1, &Rect::at(320, 0, 150, 150), "a"));
        assert!(index.clear(Layer::Via1, &Rect::at(0, 0, 150, 150), "a"));
    }

    #[test]
    fn two_pins_under_one_span_take_one_column() {
        let mut index = Index::new(&Cell::new("t"));
        let pins = [
            Pin { net: "a".into(), layer: Layer::Met3, rect: Rect::new(0, 0, 4000, 330) },
            Pin { net: "a".into(), layer: Layer::Met3, rect: Rect::new(2000, 5000, 8000, 5330) },
        ];
        let wiring = route_net(&mut index, "a", &pins, Rect::new(-10_000, -10_000, 20_000, 20_000), false).unwrap();
        assert_eq!(wiring.label.0, Layer::Met4);
        assert!(wiring.shapes.iter().all(|s| s.layer != Layer::Met5));
    }

    #[test]
    fn pins_apart_are_joined_by_a_trunk() {
        let mut index = Index::new(&Cell::new("t"));
        let pins = [
            Pin { net: "a".into(), layer: Layer::Met1, rect: Rect::new(0, 0, 2000, 260) },
            Pin { net: "a".into(), layer: Layer::Met3, rect: Rect::new(6000, 5000, 8000, 5330) },
        ];
        let wiring = route_net(&mut index, "a", &pins, Rect::new(-10_000, -10_000, 20_000, 20_000), false).unwrap();
        assert_eq!(wiring.label.0, Layer::Met5);
        let vias = wiring.shapes.iter().filter(|s| s.layer == Layer::Via4).count();
        assert_eq!(vias, 2);
    }

    #[test]
    fn a_port_takes_a_trunk_even_under_one_span() {
        let mut index = Index::new(&Cell::new("t"));
        let pins = [Pin { net: "a".into(), layer: Layer::Met3, rect: Rect::new(0, 0, 4000, 330) }];
        let wiring = route_net(&mut index, "a", &pins, Rect::new(-10_000, -10_000, 20_000, 20_000), true).unwrap();
        assert_eq!(wiring.label.0, Layer::Met5);
        assert!(wiring.label.1.area() >= MET5_AREA_MIN);
    }

    #[test]
    fn a_keep_out_holds_every_net_off_the_upper_layers_only() {
        let mut index = Index::new(&Cell::new("t"));
        index.keep_out(Rect::new(0, 0, 4000, 4000));
        for net in ["a", "b"] {
            assert!(!index.clear(Layer::Met4, &Rect::new(3900, 0, 4230, 5000), net));
            assert!(!index.clear(Layer::Via3, &Rect::new(100, 100, 300, 300), net));
        }
        assert!(index.clear(Layer::Met4, &Rect::new(4000, 0, 4330, 5000), "a"));
        assert!(index.clear(Layer::Met3, &Rect::new(100, 100, 3000, 400), "a"));
        // a track that ends at the keep-out's edge lands its column outside it
        let pins = [Pin { net: "a".into(), layer: Layer::Met3, rect: Rect::new(4000, 1000, 7000, 1330) }];
        let wiring = route_net(&mut index, "a", &pins, Rect::new(-10_000, -10_000, 20_000, 20_000), false).unwrap();
        assert!(wiring.shapes.iter().filter(|s| s.layer == Layer::Met4).all(|s| s.rect.x0 >= 4000));
    }

    #[test]
    fn a_net_with_no_track_fails() {
        let mut index = Index::new(&Cell::new("t"));
        assert!(route_net(&mut index, "a", &[], Rect::new(0, 0, 1, 1), false).is_err());
    }
}
