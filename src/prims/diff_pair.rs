//! Differential pair: two halves of one unit transistor whose centroids
//! coincide, with a dummy at each end of every row.

use crate::cell::Cell;
use crate::prims::array::{dummy_suffix, ArrayDevice, DeviceArray};
use crate::prims::mos::{check_even_fingers, Mos, ParamError};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PairStyle {
    /// One row, ABBA
    Interdigitated,
    /// Two rows, AB over BA, cross-coupled
    CommonCentroid,
}

impl PairStyle {
    pub fn short_name(self) -> &'static str {
        match self {
            PairStyle::Interdigitated => "id",
            PairStyle::CommonCentroid => "cc",
        }
    }
}

/// Each half is one unit, drawn as two parts of half its fingers
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DiffPair {
    pub unit: Mos,
    pub style: PairStyle,
    pub dummies: u32,
}

impl DiffPair {
    pub fn new(unit: Mos, style: PairStyle, dummies: u32) -> Result<Self, ParamError> {
        check_even_fingers(&unit, "pair", "because each half is placed in two parts")?;
        let pair = DiffPair { unit, style, dummies };
        pair.array()?;
        Ok(pair)
    }

    pub fn name(&self) -> String {
        format!(
            "pair_{}_{}{}",
            self.unit.size_name(),
            self.style.short_name(),
            dummy_suffix(self.dummies)
        )
    }

    pub fn array(&self) -> Result<DeviceArray, ParamError> {
        let part = Mos::new(self.unit.kind, self.unit.w, self.unit.l, self.unit.fingers / 2)?;
        let rows: &[&str] = match self.style {
            PairStyle::Interdigitated => &["ABBA"],
            PairStyle::CommonCentroid => &["AB", "BA"],
        };
        let devices = vec![ArrayDevice::new('A', "d1", "g1"), ArrayDevice::new('B', "d2", "g2")];
        Ok(DeviceArray::new(part, rows, devices, self.dummies)?.with_name(self.name()))
    }

    pub fn cell(&self) -> Cell {
        self.array().expect("checked in new").cell()
    }

    pub fn area_um2(&self) -> f64 {
        self.cell().area_um2()
    }
}
