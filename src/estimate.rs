//! Area estimate of a floorplan of device arrays, drawn with the library's
//! own primitives before the block's layout exists.

use std::collections::BTreeMap;

use serde::Deserialize;

use crate::cell::MosKind;
use crate::geom::{parse_um, snap_up, Nm, Rect};
use crate::prims::array::{ArrayDevice, DeviceArray};
use crate::prims::guard_ring::{clearance, GuardRing, RingKind};
use crate::prims::mos::Mos;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PlanText {
    routing: Option<f64>,
    #[serde(default)]
    group: Vec<GroupText>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupText {
    name: String,
    kind: String,
    w: f64,
    l: f64,
    fingers: u32,
    rows: Vec<String>,
    dummies: Option<u32>,
    ring: Option<String>,
    devices: BTreeMap<String, String>,
}

/// Where a group's ring comes from
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Ring {
    /// Its own ring, as the array draws it alone
    Own,
    /// The block's outer p-tap ring alone (nfet groups)
    Outer,
    /// One ring of its kind shared with the other groups of this name
    Shared(String),
}

/// One group as drawn: a device array in the ring of its kind
#[derive(Clone, Debug)]
pub struct GroupEstimate {
    pub name: String,
    /// Netlist name and unit count of each device, in letter order
    pub devices: Vec<(String, usize)>,
    pub array: DeviceArray,
    pub ring: Ring,
    pub width_um: f64,
    pub height_um: f64,
    pub area_um2: f64,
    pub gate_um2: f64,
    pub dummy_gate_um2: f64,
}

#[derive(Clone, Debug)]
pub struct Estimate {
    pub routing: f64,
    pub groups: Vec<GroupEstimate>,
    /// Name, member count and added area of every shared ring
    pub shared_rings: Vec<(String, usize, f64)>,
    pub sum_um2: f64,
    pub allowance_um2: f64,
    /// Side of the square inside the outer ring, in nm
    pub ring_side: Nm,
    pub ring_um2: f64,
    pub total_um2: f64,
    pub gate_um2: f64,
    pub dummy_gate_um2: f64,
}

/// Reads a floorplan file's text and estimates its area
pub fn estimate(text: &str) -> Result<Estimate, String> {
    let plan: PlanText = toml::from_str(text).map_err(|e| format!("not a floorplan file: {e}"))?;

    // routing allowance
    let routing = plan
        .routing
        .ok_or("routing is missing: give the fraction of the group area added for routing, such as 0.25")?;
    if !routing.is_finite() || routing < 0.0 {
        return Err(format!("routing {routing} is not a fraction of zero or more"));
    }
    if plan.group.is_empty() {
        return Err("the file has no [[group]]".into());
    }

    // every device named once
    let mut named: Vec<(&str, &str)> = Vec::new();
    for group in &plan.group {
        for device in group.devices.values() {
            if let Some((_, first)) = named.iter().find(|(name, _)| name == device) {
                return Err(format!(
                    "device '{device}' is named in group '{first}' and again in group '{}'",
                    group.name
                ));
            }
            named.push((device, &group.name));
        }
    }

    let groups = plan
        .group
        .iter()
        .map(|group| draw_group(group).map_err(|e| format!("group '{}': {e}", group.name)))
        .collect::<Result<Vec<_>, _>>()?;

    // shared rings around their groups placed side by side
    let mut shared_rings = Vec::new();
    let mut names: Vec<&str> = groups
        .iter()
        .filter_map(|g| match &g.ring {
            Ring::Shared(name) => Some(name.as_str()),
            _ => None,
        })
        .collect();
    names.dedup();
    names.sort();
    names.dedup();
    for name in names {
        let members: Vec<&GroupEstimate> = groups.iter().filter(|g| g.ring == Ring::Shared(name.into())).collect();
        let kind = members[0].array.unit.kind;
        if members.iter().any(|g| g.array.unit.kind != kind) {
            return Err(format!("ring '{name}' holds both nfet and pfet groups"));
        }
        let width: Nm = members.iter().map(|g| clearance(&g.array.core()).width()).sum();
        let height: Nm = members.iter().map(|g| clearance(&g.array.core()).height()).max().unwrap_or(0);
        let inner = Rect::new(0, 0, snap_up(width), snap_up(height));
        let ring_kind = match kind {
            MosKind::Nfet => RingKind::Ptap,
            MosKind::Pfet => RingKind::Ntap,
        };
        let ring = GuardRing::new(ring_kind, inner, "b").map_err(|e| format!("ring '{name}': {e}"))?;
        shared_rings.push((name.to_string(), members.len(), ring.area_um2() - inner.area() as f64 * 1e-6));
    }

    // outer p-tap ring around a square of the placed area
    let sum_um2: f64 =
        groups.iter().map(|g| g.area_um2).sum::<f64>() + shared_rings.iter().map(|(_, _, area)| area).sum::<f64>();
    let allowance_um2 = routing * sum_um2;
    let ring_side = snap_up(((sum_um2 + allowance_um2).sqrt() * 1000.0).ceil() as Nm);
    let inner = Rect::new(0, 0, ring_side, ring_side);
    let ring = GuardRing::new(RingKind::Ptap, inner, "vss").map_err(|e| format!("outer ring: {e}"))?;
    let ring_um2 = ring.area_um2() - inner.area() as f64 * 1e-6;

    Ok(Estimate {
        routing,
        sum_um2,
        allowance_um2,
        ring_side,
        ring_um2,
        total_um2: sum_um2 + allowance_um2 + ring_um2,
        gate_um2: groups.iter().map(|g| g.gate_um2).sum(),
        dummy_gate_um2: groups.iter().map(|g| g.dummy_gate_um2).sum(),
        groups,
        shared_rings,
    })
}

fn draw_group(group: &GroupText) -> Result<GroupEstimate, String> {
    let kind = match group.kind.as_str() {
        "nfet" => MosKind::Nfet,
        "pfet" => MosKind::Pfet,
        other => return Err(format!("kind '{other}' is neither nfet nor pfet")),
    };
    let w = parse_um(&group.w.to_string()).map_err(|e| format!("w {e}"))?;
    let l = parse_um(&group.l.to_string()).map_err(|e| format!("l {e}"))?;
    let unit = Mos::new(kind, w, l, group.fingers).map_err(|e| e.to_string())?;

    // The file names no nets, so each device is drawn on its own drain and
    // gate. Devices that share a gate, as in a mirror, come out larger here
    // than in the block, because each gate net takes a level of its own.
    let mut devices = Vec::new();
    let mut names = Vec::new();
    for (key, name) in &group.devices {
        let mut letters = key.chars();
        let letter = match (letters.next(), letters.next()) {
            (Some(letter), None) => letter,
            _ => return Err(format!("device key '{key}' is not one letter")),
        };
        if name.trim().is_empty() {
            return Err(format!("device '{key}' has an empty name"));
        }
        devices.push(ArrayDevice::own(letter));
        let units = group.rows.iter().flat_map(|row| row.chars()).filter(|c| *c == letter).count();
        names.push((name.clone(), units));
    }
    let rows: Vec<&str> = group.rows.iter().map(String::as_str).collect();
    let array = DeviceArray::new(unit, &rows, devices, group.dummies.unwrap_or(1)).map_err(|e| e.to_string())?;

    let ring = match group.ring.as_deref() {
        None => Ring::Own,
        Some("outer") if kind == MosKind::Nfet => Ring::Outer,
        Some("outer") => return Err("a pfet group needs an n-tap ring, so it cannot lie in the outer ring alone".into()),
        Some("") => return Err("ring is empty".into()),
        Some(name) => Ring::Shared(name.into()),
    };

    // drawn size and gate area: the whole cell with its own ring, or the
    // array's clearance box inside a ring drawn elsewhere
    let cell = array.cell();
    let bbox = match ring {
        Ring::Own => cell.bbox().expect("an array draws shapes"),
        _ => clearance(&array.core()),
    };
    let finger_um2 = (unit.w * unit.l) as f64 * 1e-6;
    let active = names.iter().map(|(_, units)| units).sum::<usize>() * unit.fingers as usize;
    let dummies = array.devices_in_order().len() - active;
    Ok(GroupEstimate {
        name: group.name.clone(),
        devices: names,
        width_um: bbox.width() as f64 * 1e-3,
        height_um: bbox.height() as f64 * 1e-3,
        area_um2: bbox.area() as f64 * 1e-6,
        gate_um2: active as f64 * finger_um2,
        dummy_gate_um2: dummies as f64 * finger_um2,
        array,
        ring,
    })
}

impl Estimate {
    /// The printed table: one line per group, then the totals
    pub fn report(&self) -> String {
        let devices: Vec<String> = self
            .groups
            .iter()
            .map(|g| {
                let list: Vec<String> = g.devices.iter().map(|(name, units)| format!("{name}:{units}")).collect();
                list.join(",")
            })
            .collect();
        let name_width = self.groups.iter().map(|g| g.name.len()).chain([5]).max().unwrap_or(5);
        let device_width = devices.iter().map(String::len).chain([13]).max().unwrap_or(13);

        let mut text = format!(
            "{:<name_width$}  {:<device_width$}  {:>9}  {:>9}  {:>10}  {:>10}  {:>10}\n",
            "group", "devices:units", "width um", "height um", "area um2", "gate um2", "dummy um2"
        );
        for (group, devices) in self.groups.iter().zip(&devices) {
            text.push_str(&format!(
                "{:<name_width$}  {:<device_width$}  {:>9.3}  {:>9.3}  {:>10.3}  {:>10.3}  {:>10.3}\n",
                group.name, devices, group.width_um, group.height_um, group.area_um2, group.gate_um2, group.dummy_gate_um2
            ));
        }

        for (name, members, area) in &self.shared_rings {
            text.push_str(&format!("ring {name} around {members} groups side by side: {area:.3} um2\n"));
        }

        let side_um = self.ring_side as f64 * 1e-3;
        text.push_str(&format!("\nsum of groups       {:>10.3} um2  (rings included)\n", self.sum_um2));
        text.push_str(&format!("routing allowance   {:>10.3} um2  ({} of the sum)\n", self.allowance_um2, self.routing));
        text.push_str(&format!(
            "outer p-tap ring    {:>10.3} um2  (GuardRing around a square of {side_um:.3} um side, the area of the sum and allowance)\n",
            self.ring_um2
        ));
        text.push_str(&format!("estimate            {:>10.3} um2\n", self.total_um2));
        text.push_str(&format!(
            "gate area           {:>10.3} um2  (dummies {:.3} um2 more)\n",
            self.gate_um2, self.dummy_gate_um2
        ));
        text.push_str(&format!("estimate/gate area  {:>10.3}\n", self.total_um2 / self.gate_um2));
        text
    }
}
