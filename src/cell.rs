//! A cell: its ports, devices, nets and shapes, shared by every view.

use crate::geom::{Nm, Rect};
use crate::tech::Layer;

/// Kit transistor models the generators draw
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn short_name(self) -> &'static str {
        match self {
            MosKind::Nfet => "nfet",
            MosKind::Pfet => "pfet",
        }
    }
}

/// One transistor finger of the netlist
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w: Nm,
    pub l: Nm,
}

/// A drawn rectangle, with the net it carries where it carries one
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A port's pin: a labelled rectangle on metal
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// The one layer on which a block offers its ports in the LEF, with
    /// everything below it obstructed over the whole outline; None offers
    /// every piece of a port's metal
    pub pin_layer: Option<Layer>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: None,
        });
    }

    pub fn draw_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    /// Bounding box of every drawn shape, wells and implants included
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    /// Bounding box of the shapes on the given layers
    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|s| layers.contains(&s.layer))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    /// Whole-cell area in um2, from the bounding box of every layer
    pub fn area_um2(&self) -> f64 {
        self.bbox().map_or(0.0, |b| b.area() as f64 * 1e-6)
    }

    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    /// Mirrors the cell about the x axis
    pub fn mirror_y(&mut self) {
        let flip = |r: Rect| Rect::new(r.x0, -r.y1, r.x1, -r.y0);
        for shape in &mut self.shapes {
            shape.rect = flip(shape.rect);
        }
        for pin in &mut self.pins {
            pin.rect = flip(pin.rect);
        }
    }

    /// Moves the cell so that its bounding box starts at the origin
    pub fn normalize(&mut self) {
        if let Some(b) = self.bbox() {
            self.translate(-b.x0, -b.y0);
        }
    }

    /// Copies another cell's shapes and devices in, moved by (dx, dy).
    /// `rename` maps the placed cell's nets to ours; unmapped nets keep
    /// their names behind the prefix. Pins are not copied, because the
    /// caller labels the ports of the new cell.
    pub fn place(&mut self, other: &Cell, dx: Nm, dy: Nm, prefix: &str, rename: &[(&str, &str)]) {
        let map = |net: &str| -> String {
            rename
                .iter()
                .find(|(from, _)| *from == net)
                .map(|(_, to)| to.to_string())
                .unwrap_or_else(|| format!("{prefix}{net}"))
        };
        for shape in &other.shapes {
            self.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.translate(dx, dy),
                net: shape.net.as_deref().map(map),
            });
        }
        for device in &other.devices {
            self.devices.push(Device {
                name: format!("{prefix}{}", device.name),
                drain: map(&device.drain),
                gate: map(&device.gate),
                source: map(&device.source),
                body: map(&device.body),
                ..device.clone()
            });
        }
    }

    /// The shapes of one net on one layer
    pub fn net_shapes<'a>(&'a self, net: &'a str, layer: Layer) -> impl Iterator<Item = &'a Shape> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer && s.net.as_deref() == Some(net))
    }
}
