//! Integer geometry in nanometres: rectangles, labels, placed subcells and the drawn cell that holds them.

use crate::tech::Layer;

/// An axis-aligned rectangle, corners (x0, y0) lower left and (x1, y1) upper right.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// A text label on a layer, naming the net of the shape under it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A subcell placed at an offset (no rotation: kedcol's floorplans only translate).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub cell: String,
    pub dx: i64,
    pub dy: i64,
}

/// A drawn cell: rectangles on layers, labels, and placed subcells.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub placed: Vec<Placed>,
}

impl Drawing {
    pub fn new(name: impl Into<String>) -> Drawing {
        Drawing { name: name.into(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }
    /// The extent of this cell's own shapes on the given layers (None when it has none).
    pub fn extent(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes.iter().filter(|(l, _)| layers.contains(l)).map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }
    /// Every shape of this cell moved by (dx, dy), for flattening a placed copy.
    pub fn shifted(&self, dx: i64, dy: i64) -> Vec<(Layer, Rect)> {
        self.shapes.iter().map(|(l, r)| (*l, r.shift(dx, dy))).collect()
    }
}

/// Rectangles of a closed ring of width `width` whose outer edge is `outer`: bottom, top, left, right.
pub fn ring(outer: Rect, width: i64) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect::new(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]
}

/// Lower edges of `count` cuts of size `size` at pitch `pitch`, centred in [lo, hi]. At least one cut,
/// snapped to `grid` so that a centred array stays on the manufacturing grid.
pub fn cut_positions(lo: i64, hi: i64, size: i64, pitch: i64, grid: i64) -> Vec<i64> {
    let room = hi - lo;
    let count = if room < size { 1 } else { (room - size) / pitch + 1 };
    let used = size + (count - 1) * pitch;
    let start = lo + snap_down((room - used) / 2, grid);
    (0..count).map(|i| start + i * pitch).collect()
}

pub fn snap_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: i64, grid: i64) -> i64 {
    -snap_down(-value, grid)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_are_centred_and_on_grid() {
        let cuts = cut_positions(0, 1000, 170, 340, 5);
        assert_eq!(cuts.len(), 3);
        assert!(cuts.iter().all(|c| c % 5 == 0));
        assert!(cuts[0] >= 0 && cuts[2] + 170 <= 1000);
    }

    #[test]
    fn ring_is_four_sides_that_close() {
        let sides = ring(Rect::new(0, 0, 1000, 800), 100);
        let area: i64 = sides.iter().map(Rect::area).sum();
        assert_eq!(area, 1000 * 800 - 800 * 600);
    }
}
