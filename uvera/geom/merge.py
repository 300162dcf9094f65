"""Rectangle unions"""
from uvera.geom.shapes import GeometryError


def _checked(boxes):
    out = []
    for box in boxes:
        box = tuple(box)
        if len(box) != 4 or any(not isinstance(v, int) or isinstance(v, bool) for v in box):
            raise GeometryError(f"box {box!r} is not four integer nm")
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"empty or inverted box {box}")
        out.append(box)
    return out


def _spans(boxes, y0, y1):
    """Merged x spans of the boxes that cover the slab y0..y1."""
    spans = sorted((b[0], b[2]) for b in boxes if b[1] <= y0 and b[3] >= y1)
    out = []
    for x0, x1 in spans:
        if out and x0 <= out[-1][1]:
            out[-1][1] = max(out[-1][1], x1)
        else:
            out.append([x0, x1])
    return [tuple(s) for s in out]


def _cut(spans, holes):
    """The spans less the hole spans (both merged and sorted)."""
    out = []
    for x0, x1 in spans:
        for h0, h1 in holes:
            if h1 <= x0 or h0 >= x1:
                continue
            if h0 > x0:
                out.append((x0, h0))
            x0 = max(x0, h1)
            if x0 >= x1:
                break
        if x0 < x1:
            out.append((x0, x1))
    return out


def _decompose(boxes, holes=()):
    boxes, holes = _checked(boxes), _checked(holes)
    ys = sorted({b[1] for b in boxes} | {b[3] for b in boxes}
                | {h[1] for h in holes} | {h[3] for h in holes})

    # cut into slabs at every y edge and keep each slab's x spans
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        slabs.append((y0, y1, _cut(_spans(boxes, y0, y1), _spans(holes, y0, y1))))

    # stack equal spans of adjacent slabs
    open_, done = {}, []
    for y0, y1, spans in slabs:
        now = {s: open_.pop(s, y0) for s in spans}
        done += [(x0, start, x1, y0) for (x0, x1), start in open_.items()]
        open_ = now
    if slabs:
        top = slabs[-1][1]
        done += [(x0, start, x1, top) for (x0, x1), start in open_.items()]
    return sorted(done, key=lambda b: (b[1], b[0]))


def union(boxes):
    """Disjoint boxes (x0, y0, x1, y1) that cover exactly the union of the boxes."""
    return _decompose(boxes)


def difference(boxes, holes):
    """Disjoint boxes that cover the union of the boxes less that of the holes."""
    return _decompose(boxes, holes)
