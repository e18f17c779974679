//! Integer nanometre geometry on the kit's grid.

use std::fmt;

/// A length or coordinate in nanometres
pub type Nm = i64;

/// Manufacturing grid of the kit, which every coordinate sits on
pub const GRID: Nm = 5;

/// Axis-aligned rectangle, lower left (x0, y0) to upper right (x1, y1)
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// Rectangle of the given size with its lower left corner at (x, y)
    pub fn at(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x, y, x + width, y + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    /// Area in square nanometres
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn center_x(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn center_y(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Self {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Grown by `d` on every side (shrunk for negative `d`)
    pub fn grow(&self, d: Nm) -> Self {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    /// Grown by `dx` left and right and by `dy` below and above
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Self {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    /// Smallest rectangle holding both
    pub fn union(&self, other: &Rect) -> Self {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// The area the two share, if any
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let shared = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (shared.x0 < shared.x1 && shared.y0 < shared.y1).then_some(shared)
    }

    /// True when the two share an area, not only an edge
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True where the two share area or an edge
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID) == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({}, {}) to ({}, {}) um",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

/// Nanometres as micrometres, for views and messages
pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Nanometres written as a micrometre decimal without float rounding (420 -> "0.42")
pub fn um_text(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Parses a micrometre decimal such as "0.42" into whole nanometres.
/// A value finer than 1 nm is refused rather than rounded.
pub fn parse_um(text: &str) -> Result<Nm, String> {
    let trimmed = text.trim();
    let body = trimmed.strip_suffix("um").unwrap_or(trimmed);
    let (negative, digits) = match body.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, body),
    };
    let (whole, fraction) = match digits.split_once('.') {
        Some((w, f)) => (w, f),
        None => (digits, ""),
    };
    let all_digits = |s: &str| s.chars().all(|c| c.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !all_digits(whole) || !all_digits(fraction) {
        return Err(format!("'{text}' is not a length in um"));
    }
    if fraction.len() > 3 && fraction[3..].chars().any(|c| c != '0') {
        return Err(format!("'{text}' is finer than 1 nm"));
    }
    let whole_nm: Nm = if whole.is_empty() {
        0
    } else {
        whole
            .parse::<Nm>()
            .map_err(|_| format!("'{text}' is out of range"))?
            .checked_mul(1000)
            .ok_or_else(|| format!("'{text}' is out of range"))?
    };
    let mut padded: String = fraction.chars().take(3).collect();
    while padded.len() < 3 {
        padded.push('0');
    }
    let fraction_nm: Nm = padded.parse().unwrap_or(0);
    let value = whole_nm + fraction_nm;
    Ok(if negative { -value } else { value })
}

/// Rounds down to the grid
pub const fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the grid
pub const fn snap_up(value: Nm) -> Nm {
    -snap_down(-value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_micrometres_exactly() {
        assert_eq!(parse_um("0.42"), Ok(420));
        assert_eq!(parse_um("5"), Ok(5000));
        assert_eq!(parse_um(".15"), Ok(150));
        assert_eq!(parse_um("0.4225"), Err("'0.4225' is finer than 1 nm".into()));
        assert!(parse_um("").is_err());
        assert!(parse_um("abc").is_err());
        assert!(parse_um("0.4.2").is_err());
    }

    #[test]
    fn shared_area_needs_more_than_an_edge() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 60, 200, 200);
        assert_eq!(a.intersection(&b), Some(Rect::new(50, 60, 100, 100)));
        assert_eq!(b.intersection(&a), Some(Rect::new(50, 60, 100, 100)));
        let edge = Rect::new(100, 0, 200, 100);
        assert_eq!(a.intersection(&edge), None);
        assert!(!a.overlaps(&edge) && a.touches(&edge));
        assert!(a.overlaps(&b) && b.overlaps(&a));
        assert_eq!(a.intersection(&Rect::new(300, 300, 400, 400)), None);
    }

    #[test]
    fn writes_micrometres_exactly() {
        assert_eq!(um_text(420), "0.42");
        assert_eq!(um_text(5000), "5");
        assert_eq!(um_text(-135), "-0.135");
    }

    #[test]
    fn snaps_to_grid() {
        assert_eq!(snap_down(62), 60);
        assert_eq!(snap_down(-62), -65);
        assert_eq!(snap_up(62), 65);
    }
}
