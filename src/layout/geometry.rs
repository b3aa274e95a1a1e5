use crate::kit::{Layer, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centered(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn center(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the vertical line x = axis.
    pub fn mirror_x(&self, axis: Nm) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    /// Mirror about the horizontal line y = axis.
    pub fn mirror_y(&self, axis: Nm) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A flat layout: every shape of a cell, its pins and the nets it knows.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// net names on a layer that are not ports
    pub labels: Vec<Pin>,
}

impl Layout {
    pub fn new() -> Layout {
        Layout::default()
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    /// Give the shapes of each net in `names` their new name.
    pub fn rename(&mut self, names: &[(&str, &str)]) {
        let new = |net: &str| names.iter().find(|(from, _)| *from == net).map(|(_, to)| to.to_string());
        for shape in &mut self.shapes {
            if let Some(to) = shape.net.as_deref().and_then(new) {
                shape.net = Some(to);
            }
        }
        for pin in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            if let Some(to) = new(&pin.net) {
                pin.net = to;
            }
        }
    }

    /// The first pin shape of a net.
    pub fn pin_rect(&self, net: &str) -> Option<Rect> {
        self.pins.iter().find(|p| p.net == net).map(|p| p.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|s| layers.contains(&s.layer))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    pub fn mirror_x(&mut self, axis: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.mirror_x(axis);
        }
        for pin in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            pin.rect = pin.rect.mirror_x(axis);
        }
    }

    pub fn mirror_y(&mut self, axis: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.mirror_y(axis);
        }
        for pin in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            pin.rect = pin.rect.mirror_y(axis);
        }
    }

    /// Place another layout into this one, moved by (dx, dy), its pins and labels dropped.
    pub fn merge(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.translate(dx, dy),
                net: shape.net.clone(),
            });
        }
    }

    /// Move the layout so that its bounding box starts at the origin.
    pub fn normalize(&mut self) {
        if let Some(b) = self.bbox() {
            self.translate(-b.x0, -b.y0);
        }
    }
}

/// Largest count of cuts of `size` at `space` that fit in `length`.
pub fn cut_count(length: Nm, size: Nm, space: Nm) -> usize {
    if length < size {
        0
    } else {
        ((length - size) / (size + space) + 1) as usize
    }
}

/// Start positions of `count` cuts centred in [from, from + length], on the grid.
pub fn cut_positions(from: Nm, length: Nm, size: Nm, space: Nm, count: usize, grid: Nm) -> Vec<Nm> {
    if count == 0 {
        return Vec::new();
    }
    let span = count as Nm * size + (count as Nm - 1) * space;
    let start = snap_down(from + (length - span) / 2, grid);
    (0..count as Nm).map(|i| start + i * (size + space)).collect()
}

pub fn snap_down(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: Nm, grid: Nm) -> Nm {
    -((-value).div_euclid(grid) * grid)
}
