//! Current mirror: a diode and one or more outputs built from one unit
//! transistor, all units in one row with a dummy at each end.

use crate::cell::Cell;
use crate::prims::array::{dummy_suffix, ArrayDevice, DeviceArray};
use crate::prims::mos::{check_even_fingers, Mos, ParamError};

/// Order of the units in the row
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Order {
    /// Symmetric about the row's centre, so every device has one centroid
    CommonCentroid,
    /// Spread as evenly as the ratio allows, starting with the diode
    Interdigitated,
}

impl Order {
    pub fn short_name(self) -> &'static str {
        match self {
            Order::CommonCentroid => "cc",
            Order::Interdigitated => "id",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub unit: Mos,
    /// Units of the diode, then of each output
    pub ratio: Vec<u32>,
    pub dummies: u32,
    pub order: Order,
}

/// Letters spread evenly: at each place the device furthest behind its
/// share goes next, and the earlier letter wins a tie
pub fn interleave(counts: &[u32]) -> Vec<usize> {
    let total: u32 = counts.iter().sum();
    let mut placed = vec![0u32; counts.len()];
    let mut order = Vec::new();
    for i in 0..total {
        let next = (0..counts.len())
            .filter(|&d| placed[d] < counts[d])
            .max_by_key(|&d| (i64::from(counts[d]) * i64::from(i) - i64::from(placed[d]) * i64::from(total), -(d as i64)))
            .expect("a device has units left");
        placed[next] += 1;
        order.push(next);
    }
    order
}

/// A palindrome with the given counts, where at most one count is odd
pub fn palindrome(counts: &[u32]) -> Option<Vec<usize>> {
    let odd: Vec<usize> = (0..counts.len()).filter(|&d| counts[d] % 2 == 1).collect();
    if odd.len() > 1 {
        return None;
    }
    let half: Vec<u32> = counts.iter().map(|c| c / 2).collect();
    let mut order = interleave(&half);
    let mut back = order.clone();
    back.reverse();
    order.extend(odd);
    order.extend(back);
    Some(order)
}

fn letter(d: usize) -> char {
    char::from(b'A' + d as u8)
}

impl Mirror {
    pub fn new(unit: Mos, ratio: &[u32], dummies: u32, order: Order) -> Result<Self, ParamError> {
        if ratio.len() < 2 || ratio.len() > 26 || ratio.contains(&0) {
            return Err(ParamError {
                param: "ratio",
                message: "a diode and at least one output, each of one unit or more".into(),
            });
        }
        check_even_fingers(&unit, "mirror", "so that every unit ends in its source")?;
        let mirror = Mirror {
            unit,
            ratio: ratio.to_vec(),
            dummies,
            order,
        };
        mirror.array()?;
        Ok(mirror)
    }

    /// Output names: `out` for one, `out1` and up for more
    pub fn outputs(&self) -> Vec<String> {
        let count = self.ratio.len() - 1;
        if count == 1 {
            vec!["out".into()]
        } else {
            (1..=count).map(|i| format!("out{i}")).collect()
        }
    }

    pub fn name(&self) -> String {
        let ratio: Vec<String> = self.ratio.iter().map(u32::to_string).collect();
        format!(
            "mirror_{}_{}_{}{}",
            self.unit.size_name(),
            ratio.join("to"),
            self.order.short_name(),
            dummy_suffix(self.dummies)
        )
    }

    /// Unit and row of the array that draws the mirror. A common centroid
    /// with more than one odd count splits each unit into two halves. Halves
    /// of an odd finger count end in a drain, so the row then starts and
    /// ends on a half of the diode, with halves of one device side by side
    /// in between, where they share their drain.
    fn pattern(&self) -> Result<(Mos, Vec<usize>), ParamError> {
        match self.order {
            Order::Interdigitated => Ok((self.unit, interleave(&self.ratio))),
            Order::CommonCentroid => {
                if let Some(order) = palindrome(&self.ratio) {
                    return Ok((self.unit, order));
                }
                let half = Mos::new(self.unit.kind, self.unit.w, self.unit.l, self.unit.fingers / 2)?;
                if half.fingers % 2 == 0 {
                    // halves that end in their source may stand in any order
                    let doubled: Vec<u32> = self.ratio.iter().map(|c| 2 * c).collect();
                    let order = palindrome(&doubled).expect("every count is even");
                    return Ok((half, order));
                }
                let mut tokens = self.ratio.clone();
                tokens[0] -= 1;
                let inner = palindrome(&tokens).ok_or_else(|| ParamError {
                    param: "ratio",
                    message: "no common-centroid row: more than one device would be left with an odd count".into(),
                })?;
                let mut order = vec![0];
                for d in inner {
                    order.extend([d, d]);
                }
                order.push(0);
                Ok((half, order))
            }
        }
    }

    pub fn array(&self) -> Result<DeviceArray, ParamError> {
        let (unit, order) = self.pattern()?;
        let row: String = order.iter().map(|&d| letter(d)).collect();
        let mut devices = vec![ArrayDevice::new('A', "in", "in")];
        for (i, out) in self.outputs().iter().enumerate() {
            devices.push(ArrayDevice::new(letter(i + 1), out, "in"));
        }
        Ok(DeviceArray::new(unit, &[row.as_str()], devices, self.dummies)?.with_name(self.name()))
    }

    pub fn cell(&self) -> Cell {
        self.array().expect("checked in new").cell()
    }

    pub fn area_um2(&self) -> f64 {
        self.cell().area_um2()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text(order: &[usize]) -> String {
        order.iter().map(|&d| letter(d)).collect()
    }

    #[test]
    fn interleave_spreads_from_the_diode() {
        assert_eq!(text(&interleave(&[1, 1])), "AB");
        assert_eq!(text(&interleave(&[1, 2])), "ABB");
        assert_eq!(text(&interleave(&[2, 2])), "ABAB");
        assert_eq!(text(&interleave(&[2, 4])), "ABBABB");
        assert_eq!(text(&interleave(&[4, 2])), "ABAABA");
    }

    #[test]
    fn palindromes_need_at_most_one_odd_count() {
        assert_eq!(text(&palindrome(&[1, 2]).unwrap()), "BAB");
        assert_eq!(text(&palindrome(&[1, 4]).unwrap()), "BBABB");
        assert_eq!(text(&palindrome(&[2, 2]).unwrap()), "ABBA");
        assert_eq!(palindrome(&[1, 1]), None);
    }

    fn row(fingers: u32, ratio: &[u32]) -> Result<(u32, String), ParamError> {
        let unit = Mos::new(crate::cell::MosKind::Nfet, 420, 150, fingers).unwrap();
        let mirror = Mirror::new(unit, ratio, 1, Order::CommonCentroid)?;
        let (part, order) = mirror.pattern()?;
        Ok((part.fingers, text(&order)))
    }

    #[test]
    fn odd_counts_split_the_unit_into_halves() {
        assert_eq!(row(2, &[1, 2]).unwrap(), (2, "BAB".into()));
        assert_eq!(row(2, &[1, 1]).unwrap(), (1, "ABBA".into()));
        assert_eq!(row(2, &[1, 3]).unwrap(), (1, "ABBBBBBA".into()));
        assert_eq!(row(4, &[1, 1, 1]).unwrap(), (2, "ABCCBA".into()));
        assert_eq!(row(2, &[1, 1, 1]).unwrap_err().param, "ratio");
    }
}
