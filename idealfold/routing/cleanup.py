"""Close notches: same-net shapes on one layer closer than the spacing rule.

The router lets a net's own shapes overlap freely; where two of them end up
closer than li.3 / m1.2 without touching, the gap between them is filled,
since the merged shape would otherwise carry a spacing violation (a notch).
"""
from __future__ import annotations

from ..geometry.shapes import Rect


def _bridge(a: Rect, b: Rect) -> Rect | None:
    try:
        return _bridge_box(a, b)
    except ValueError:
        return None


def _bridge_box(a: Rect, b: Rect) -> Rect:
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x1 > x0 and y0 >= y1:          # vertical gap, overlapping in x
        return Rect(a.layer, x0, y1, x1, y0, a.net)
    if y1 > y0 and x0 >= x1:          # horizontal gap, overlapping in y
        return Rect(a.layer, x1, y0, x0, y1, a.net)
    # diagonal: fill the box between the nearest corners, widened to both shapes
    xs = sorted((a.x0, a.x1, b.x0, b.x1))
    ys = sorted((a.y0, a.y1, b.y0, b.y1))
    return Rect(a.layer, xs[1], ys[1], xs[2], ys[2], a.net)


def _contains(c: Rect, r: Rect) -> bool:
    return c.x0 <= r.x0 and c.y0 <= r.y0 and c.x1 >= r.x1 and c.y1 >= r.y1


def close_notches(rects: list[Rect], spacing: dict[str, int], layers=("li1", "met1")) -> list[Rect]:
    """Extra rects that fill same-net gaps narrower than the spacing rule."""
    added: list[Rect] = []
    for layer in layers:
        sp = spacing[layer]
        shapes = [r for r in rects if r.layer == layer and r.net is not None]
        changed = True
        while changed:
            changed = False
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if a.net != b.net or a.touches(b):
                        continue
                    if a.distance(b) < sp:
                        br = _bridge(a, b)
                        if br is None or br.width <= 0 or br.height <= 0:
                            continue
                        if any(_contains(c, br) for c in shapes if c.net == a.net):
                            continue  # already filled
                        shapes.append(br)
                        added.append(br)
                        changed = True
                        break
                if changed:
                    break
    return added
