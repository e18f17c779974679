//! SKY130 layers and the layout rules our generators draw to.
//!
//! Every number sits beside the kit's own rule name. They were read from the
//! kit's Magic technology file (libs.tech/magic/sky130A.tech, section `drc`,
//! and its `cifoutput` for generated layers), the KLayout deck
//! (libs.tech/klayout/drc/sky130A_mr.drc) and Magic's device generator
//! defaults (libs.tech/magic/sky130A.tcl, `sky130_fd_pr__nfet_01v8_defaults`).

use std::fmt;
use std::str::FromStr;

use crate::geom::Nm;
// the grid belongs to the geometry, and is listed here with the rules
pub use crate::geom::GRID;

/// Process kits the generators know
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    Sky130,
}

impl FromStr for Kit {
    type Err = String;

    fn from_str(name: &str) -> Result<Self, Self::Err> {
        match name {
            "sky130" | "sky130A" => Ok(Kit::Sky130),
            other => Err(format!(
                "unknown kit '{other}': stitchcells draws for sky130 only"
            )),
        }
    }
}

impl fmt::Display for Kit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Kit::Sky130 => write!(f, "sky130"),
        }
    }
}

/// Drawn layers, with their GDS layer and datatype
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Nsdm,
    Psdm,
    Poly,
    Npc,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
}

/// Label and pin purposes of the metal layers
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Purpose {
    Drawing,
    Label,
    Pin,
}

impl Layer {
    pub fn gds(self, purpose: Purpose) -> (i16, i16) {
        let (layer, drawing) = match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
        };
        match purpose {
            Purpose::Drawing => (layer, drawing),
            Purpose::Label => (layer, 5),
            Purpose::Pin => (layer, 16),
        }
    }

    /// Routing layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            Layer::Met5 => Some("met5"),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        self.lef_name().is_some()
    }
}

// device limits of nfet_01v8 and pfet_01v8 (generator wmin, lmin)
pub const MOS_W_MIN: Nm = 420;
pub const MOS_L_MIN: Nm = 150;

// diffusion and tap
pub const DIFF_SPACE: Nm = 270; // difftap.3
pub const NWELL_ENC_PDIFF: Nm = 180; // difftap.8
pub const NWELL_ENC_NTAP: Nm = 180; // difftap.10
pub const PTAP_NWELL_SPACE: Nm = 130; // difftap.11
pub const NWELL_WIDTH: Nm = 840; // nwell.1
pub const NWELL_SPACE: Nm = 1270; // nwell.2a
pub const IMPLANT_ENC_DIFF: Nm = 125; // nsd.5a, psd.5a
pub const IMPLANT_WIDTH: Nm = 380; // nsdm.2, psdm.2

// poly
pub const POLY_DIFF_SPACE: Nm = 75; // poly.4
pub const DIFF_EXT_GATE: Nm = 250; // poly.7
pub const POLY_EXT_GATE: Nm = 130; // poly.8
pub const POLY_SPACE: Nm = 210; // poly.2

// licon
pub const LICON: Nm = 170; // licon.1
pub const LICON_SPACE: Nm = 170; // licon.2
pub const DIFF_ENC_LICON: Nm = 40; // licon.5a
pub const DIFF_ENC_LICON_END: Nm = 60; // licon.5c
pub const TAP_ENC_LICON_END: Nm = 120; // licon.7
pub const POLY_ENC_LICON: Nm = 50; // licon.8
pub const POLY_ENC_LICON_END: Nm = 80; // licon.8a
pub const LICON_GATE_SPACE: Nm = 55; // licon.11
pub const POLY_LICON_DIFF_SPACE: Nm = 190; // licon.14
pub const POLY_LICON_PDIFF_SPACE: Nm = 235; // licon.9 + psdm.5a
pub const NPC_ENC_POLY_LICON: Nm = 100; // cifoutput NPC, grow 100
pub const NPC_SPACE: Nm = 270; // npc.2
pub const NPC_DIFF_LICON_SPACE: Nm = 90; // licon.4

// latch-up: Magic's full rules grow each tap contact by this much, in
// steps that stop at well edges, and flag diffusion left outside (LU.2, LU.3)
pub const TAP_REACH: Nm = 14_915;

// local interconnect
pub const LI_WIDTH: Nm = 170; // li.1
pub const LI_SPACE: Nm = 170; // li.3
pub const LI_ENC_LICON_END: Nm = 80; // li.5
pub const LI_AREA_MIN: i64 = 56_100; // li.6, nm2

// mcon and metal 1
pub const MCON: Nm = 170; // ct.1
pub const MCON_SPACE: Nm = 190; // ct.2
pub const MET1_ENC_MCON: Nm = 30; // m1.4
pub const MET1_ENC_MCON_END: Nm = 60; // m1.5
pub const MET1_WIDTH: Nm = 140; // m1.1
pub const MET1_SPACE: Nm = 140; // m1.2
pub const MET1_AREA_MIN: i64 = 83_000; // m1.6, nm2

// via1, metal 2, via2 and metal 3
pub const VIA1: Nm = 150; // via.1a
pub const VIA1_SPACE: Nm = 170; // via.2
pub const MET1_ENC_VIA1: Nm = 55; // via.4a
pub const MET1_ENC_VIA1_END: Nm = 85; // via.5a
pub const MET2_WIDTH: Nm = 140; // m2.1
pub const MET2_SPACE: Nm = 140; // m2.2
pub const MET2_ENC_VIA1: Nm = 55; // m2.4
pub const MET2_ENC_VIA1_END: Nm = 85; // m2.5
pub const MET2_AREA_MIN: i64 = 67_600; // m2.6, nm2
pub const VIA2: Nm = 200; // via2.1a
pub const VIA2_SPACE: Nm = 200; // via2.2
pub const MET2_ENC_VIA2: Nm = 40; // via2.4
pub const MET2_ENC_VIA2_END: Nm = 85; // via2.5
pub const MET3_WIDTH: Nm = 300; // m3.1
pub const MET3_SPACE: Nm = 300; // m3.2
pub const MET3_ENC_VIA2: Nm = 65; // m3.4
pub const MET3_ENC_VIA2_END: Nm = 65; // m3.4, all round
pub const MET3_AREA_MIN: i64 = 240_000; // m3.6, nm2

// via3, metal 4, via4 and metal 5
pub const VIA3: Nm = 200; // via3.1
pub const VIA3_SPACE: Nm = 200; // via3.2
pub const MET3_ENC_VIA3: Nm = 60; // via3.4
pub const MET3_ENC_VIA3_END: Nm = 90; // via3.5
pub const MET4_WIDTH: Nm = 300; // m4.1
pub const MET4_SPACE: Nm = 300; // m4.2
pub const MET4_ENC_VIA3: Nm = 65; // m4.3
pub const MET4_AREA_MIN: i64 = 240_000; // m4.4a, nm2
pub const VIA4: Nm = 800; // via4.1
pub const VIA4_SPACE: Nm = 800; // via4.2
pub const MET4_ENC_VIA4: Nm = 190; // via4.4
pub const MET5_WIDTH: Nm = 1600; // m5.1
pub const MET5_SPACE: Nm = 1600; // m5.2
pub const MET5_ENC_VIA4: Nm = 310; // m5.3
pub const MET5_AREA_MIN: i64 = 4_000_000; // m5.4, nm2
