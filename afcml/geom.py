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

    def __init__(self, spacing, same_net_spacing):
        self.spacing = spacing
        self.same = same_net_spacing
        self.shapes = []

    def clear(self, r):
        need = self.spacing.get(r.layer)
        if need is None:
            return True
        for o in self.shapes:
            if o.layer != r.layer:
                continue
            if o.net == r.net:
                # same net: touching merges; apart, the space (and notch) rule still holds
                same = self.same.get(r.layer, need)
                if not (o == r) and EPS < o.gap(r) < same - EPS:
                    return False
                continue
            if o.gap(r) < need - EPS or o.overlaps(r):
                return False
        return True

    def all_clear(self, rects):
        return all(self.clear(r) for r in rects)

    def add(self, *rects):
        self.shapes.extend(rects)
