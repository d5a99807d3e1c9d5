"""Rectangles with nets, and the spacing checks the planner makes before it commits a shape."""
from dataclasses import dataclass

EPS = 1e-6


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str

    def gap(self, o):
        """Edge-to-edge distance (0 if touching or overlapping)."""
        dx = max(o.x1 - self.x2, self.x1 - o.x2, 0.0)
        dy = max(o.y1 - self.y2, self.y1 - o.y2, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, o):
        return self.x1 < o.x2 - EPS and o.x1 < self.x2 - EPS and self.y1 < o.y2 - EPS and o.y1 < self.y2 - EPS

    def box(self):
        return [round(v, 4) for v in (self.x1, self.y1, self.x2, self.y2)]


def rect(layer, cx, cy, w, h, net):
    return Rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, net)


def span(layer, x1, y1, x2, y2, net):
    return Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net)


class Board:
    """All shapes of one cell, with per-layer spacing rules for shapes of different nets.

    Shapes of one net that do not touch keep the same spacing (the kit's space rules are
    also notch rules); via layers keep theirs even when they would merge.
    """

    def __init__(self, spacing, same_net_spacing, wide=None, min_width=None):
        self.spacing = spacing
        self.min_width = min_width or {}
        self.same = same_net_spacing
        self.wide = wide or {}             # layer -> (width above, spacing, parallel run)
        self.shapes = []

    def need(self, layer, a, b):
        """Spacing between two shapes: the wide-line rule where either is wider than its
        threshold and they run side by side longer than the kit's parallel-run length."""
        need = self.spacing[layer]
        if layer in self.wide:
            w, space, run = self.wide[layer]
            if min(a.x2 - a.x1, a.y2 - a.y1) > w or min(b.x2 - b.x1, b.y2 - b.y1) > w:
                beside = max(min(a.x2, b.x2) - max(a.x1, b.x1), min(a.y2, b.y2) - max(a.y1, b.y1))
                if beside > run:
                    need = max(need, space)
        return need

    def joins_wide(self, layer, a, b):
        """Two touching shapes of one net merge into one polygon: their common part must be
        at least a minimum width across, or the join is a neck (M2.a) or a corner."""
        w = self.min_width.get(layer, 0.0)
        ix = min(a.x2, b.x2) - max(a.x1, b.x1)
        iy = min(a.y2, b.y2) - max(a.y1, b.y1)
        return (ix >= w - EPS and iy >= -EPS) or (iy >= w - EPS and ix >= -EPS)

    def clear(self, r):
        need = self.spacing.get(r.layer)
        if need is None:
            return True
        for o in self.shapes:
            if o.layer != r.layer:
                continue
            if o.net == r.net:
                if o == r:
                    continue
                if r.layer in self.same:   # vias: apart by their space, or the very same cut
                    if o.overlaps(r) or o.gap(r) < self.same[r.layer] - EPS:
                        return False
                    continue
                # same net: touching merges; apart, the space (and notch) rule still holds
                gap = o.gap(r)
                if EPS < gap < self.need(r.layer, o, r) - EPS:
                    return False
                if gap <= EPS and not self.joins_wide(r.layer, o, r):
                    return False
                continue
            if o.gap(r) < self.need(r.layer, o, r) - EPS or o.overlaps(r):
                return False
        return True

    def all_clear(self, rects):
        return all(self.clear(r) for r in rects)

    def add(self, *rects):
        self.shapes.extend(rects)
