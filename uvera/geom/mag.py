"""Magic .mag writer"""
from bisect import bisect_left

from uvera.geom.shapes import GeometryError
from uvera.tech.layers import LAYERS

TECH = "sky130A"
# One file unit is 5 nm (magscale 1 2 over the tech's 0.01 um lambda).
UNIT = 5
VIA_BORDER = 55             # cifoutput VIA1: squares-grid 55 150 170
# cut size of each contact layer in Magic's cifoutput (CONT, MCON, VIA1):
# a contact area is written back as cuts of this size
CUTS = {"licon1": 170, "mcon": 170, "via": 150}

# layers that become paint, by plane
# A contact is written as a Magic contact type on its lower plane and replaces
# the layers it joins on both planes, as Magic stores it.
PLANE_LAYERS = {
    "well": ("nwell", "pwell"),
    "active": ("diff", "tap", "poly", "licon1"),
    "locali": ("li1", "mcon"),
    "metal1": ("met1", "via"),
    "metal2": ("met2",),
}
# layers read only to choose a type, or written as properties
# Implants, areaid.sc and the boundary are not painted, because Magic's
# cifoutput makes them back from the device types and FIXED_BBOX.
QUALIFIERS = ("nsdm", "psdm", "hvtp", "npc", "areaid.sc")
WRITTEN = tuple(n for ls in PLANE_LAYERS.values() for n in ls)
KNOWN = WRITTEN + QUALIFIERS + ("boundary",)


def _lone(layer):
    """The Magic type of a lone shape of the layer (uvera.tech.layers)."""
    return LAYERS[layer].magic


# layers a label may be drawn on; its Magic type is the layer's lone type
LABEL_LAYERS = ("nwell", "pwell", "poly", "li1", "met1", "met2")

# supplies: Magic port use and shape class
POWER = {
    "VGND": ("ground", "abutment"),
    "VNB": ("ground", ""),
    "VPB": ("power", ""),
    "VPWR": ("power", "abutment"),
}
DIRECTIONS = {"input": "input", "output": "output", "inout": "bidirectional"}

FONT = "FreeSans"
FONT_SIZE = {"signal": 340, "power": 200, "ground": 200}


def _units(v):
    if v % UNIT:
        raise GeometryError(f"{v} nm is not a whole Magic unit of {UNIT} nm")
    return v // UNIT


def _shapes(cell):
    """Drawing rects by layer, with vias grown to Magic's via1 area."""
    out = {n: [] for n in KNOWN}
    for r in cell.rects:
        if r.layer not in KNOWN:
            raise GeometryError(f"layer {r.layer!r} has no Magic type in {TECH}")
        if r.purpose != "drawing":
            continue
        box = (r.x0, r.y0, r.x1, r.y1)
        if r.layer in CUTS and (r.w, r.h) != (CUTS[r.layer],) * 2:
            raise GeometryError(f"{r.layer} cut {box} is not {CUTS[r.layer]} nm square")
        if r.layer == "via":
            b = VIA_BORDER
            box = (r.x0 - b, r.y0 - b, r.x1 + b, r.y1 + b)
        out[r.layer].append(box)
    for layer in CUTS:
        cuts = out[layer]
        for k, a in enumerate(cuts):
            for b in cuts[k + 1:]:
                if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                    raise GeometryError(f"{layer} cuts {a} and {b} touch: Magic would "
                                        f"write them as one contact area")
    return out


class _Grid:
    """Elementary rectangles between the sorted x and y edges of all shapes. Each
    piece's set of drawn layers becomes one Magic type per plane."""

    def __init__(self, shapes):
        boxes = [b for bs in shapes.values() for b in bs]
        self.xs = sorted({b[0] for b in boxes} | {b[2] for b in boxes})
        self.ys = sorted({b[1] for b in boxes} | {b[3] for b in boxes})
        self.cover = {}     # layer -> set of (i, j) pieces it covers
        for layer, bs in shapes.items():
            cells = self.cover.setdefault(layer, set())
            for x0, y0, x1, y1 in bs:
                i0, i1 = bisect_left(self.xs, x0), bisect_left(self.xs, x1)
                j0, j1 = bisect_left(self.ys, y0), bisect_left(self.ys, y1)
                for i in range(i0, i1):
                    for j in range(j0, j1):
                        cells.add((i, j))

    def pieces(self):
        for i in range(len(self.xs) - 1):
            for j in range(len(self.ys) - 1):
                yield i, j

    def has(self, layer, p):
        return p in self.cover.get(layer, ())

    def box(self, p):
        i, j = p
        return self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1]


def _where(grid, p):
    x0, y0, x1, y1 = grid.box(p)
    return f"({x0} {y0}) - ({x1} {y1}) nm"


def _well_type(grid, p):
    nw, pw = grid.has("nwell", p), grid.has("pwell", p)
    if nw and pw:
        raise GeometryError(f"nwell and pwell overlap at {_where(grid, p)}")
    return _lone("nwell") if nw else _lone("pwell") if pw else None


def _active_type(grid, p):
    has = lambda layer: grid.has(layer, p)
    diff, tap, poly, licon = has("diff"), has("tap"), has("poly"), has("licon1")
    if not (diff or tap or poly or licon):
        return None
    where = _where(grid, p)
    nwell = has("nwell")
    if diff and tap:
        raise GeometryError(f"diff and tap overlap at {where}")
    if licon and not has("li1"):
        raise GeometryError(f"licon1 without li1 over it at {where}")
    if diff or tap:
        n, pp = has("nsdm"), has("psdm")
        if n and pp:
            raise GeometryError(f"nsdm and psdm overlap at {where}")
        # diff is p+ in nwell, tap is n+ in nwell; drawn implants must agree
        p_type = nwell if diff else not nwell
        if (n and p_type) or (pp and not p_type):
            raise GeometryError(f"{'psdm' if n else 'nsdm'} expected over "
                                f"{'diff' if diff else 'tap'} at {where}")
    if poly and diff:
        if licon:
            raise GeometryError(f"licon1 on a gate at {where}")
        sc = "sc" if has("areaid.sc") else ""
        if nwell:
            return f"{sc}pmoshvt" if has("hvtp") else f"{sc}pmos"
        if has("hvtp"):
            raise GeometryError(f"hvtp over an nfet gate at {where}")
        return f"{sc}nmos"
    if poly and tap:
        raise GeometryError(f"poly over tap at {where}")
    if poly:
        return "polycont" if licon else _lone("poly")
    if diff:
        kind = "pdiff" if nwell else "ndiff"
        return kind + "c" if licon else kind
    if tap:
        kind = "nsubdiff" if nwell else "psubdiff"
        return kind + "cont" if licon else kind
    raise GeometryError(f"licon1 over neither diff, tap nor poly at {where}")


def _locali_type(grid, p):
    li, mcon = grid.has("li1", p), grid.has("mcon", p)
    if mcon:
        if not (li and grid.has("met1", p)):
            raise GeometryError(f"mcon not between li1 and met1 at {_where(grid, p)}")
        return _lone("mcon")
    if li and not grid.has("licon1", p):
        return _lone("li1")
    return None


def _metal1_type(grid, p):
    m1, via = grid.has("met1", p), grid.has("via", p)
    if via:
        if not (m1 and grid.has("met2", p)):
            raise GeometryError(f"via (with its {VIA_BORDER} nm border) not inside "
                                f"met1 and met2 at {_where(grid, p)}")
        return _lone("via")
    if m1 and not grid.has("mcon", p):
        return _lone("met1")
    return None


def _metal2_type(grid, p):
    if grid.has("met2", p) and not grid.has("via", p):
        return _lone("met2")
    return None


PLANES = (
    ("well", _well_type),
    ("active", _active_type),
    ("locali", _locali_type),
    ("metal1", _metal1_type),
    ("metal2", _metal2_type),
)


def _merge(grid, pieces):
    """Pieces of one type as rects: maximal x runs per row, stacked in y."""
    rows = {}
    for i, j in pieces:
        rows.setdefault(j, []).append(i)
    open_, done = {}, []
    for j in range(len(grid.ys) - 1):
        runs = []
        for i in sorted(rows.get(j, ())):
            if runs and runs[-1][1] == i:
                runs[-1][1] = i + 1
            else:
                runs.append([i, i + 1])
        now = {}
        for i0, i1 in runs:
            key = (i0, i1)
            now[key] = open_.pop(key, j)
        for (i0, i1), j0 in open_.items():
            done.append((grid.xs[i0], grid.ys[j0], grid.xs[i1], grid.ys[j]))
        open_ = now
    j = len(grid.ys) - 1
    for (i0, i1), j0 in open_.items():
        done.append((grid.xs[i0], grid.ys[j0], grid.xs[i1], grid.ys[j]))
    return sorted(done, key=lambda b: (b[1], b[0]))


def paint(cell):
    """Magic type -> list of rects (nm), in plane order."""
    shapes = _shapes(cell)
    grid = _Grid(shapes)
    out = {}
    for plane, typer in PLANES:
        types, of = {}, {}
        for p in grid.pieces():
            t = typer(grid, p)
            if t:
                types.setdefault(t, []).append(p)
                of[p] = t
        for layer in PLANE_LAYERS[plane]:
            if layer in CUTS:
                _one_type(grid, shapes[layer], of, layer)
        for t in sorted(types):
            out[t] = _merge(grid, types[t])
    return out


def _one_type(grid, cuts, of, layer):
    """Refuses a cut whose pieces become more than one contact type."""
    for x0, y0, x1, y1 in cuts:
        i0, i1 = bisect_left(grid.xs, x0), bisect_left(grid.xs, x1)
        j0, j1 = bisect_left(grid.ys, y0), bisect_left(grid.ys, y1)
        found = {of.get((i, j)) for i in range(i0, i1) for j in range(j0, j1)}
        if len(found) != 1:
            raise GeometryError(f"{layer} cut at ({x0} {y0}) nm lies on "
                                f"{sorted(map(str, found))}")


def _bbox(cell):
    bounds = [r for r in cell.rects if r.layer == "boundary"]
    if not bounds:
        return 0, 0, cell.width, cell.height
    return (min(r.x0 for r in bounds), min(r.y0 for r in bounds),
            max(r.x1 for r in bounds), max(r.y1 for r in bounds))


def _ports(cell):
    """Port name -> (index, use, direction, shape class), in the cell's port order
    (the order of its CDL and LEF); a supply is a port where it is labelled."""
    labelled = {lb.text for lb in cell.labels}
    names = [n for n in cell.port_order() if n in cell.pins or n in labelled]
    ports = {}
    for k, name in enumerate(names, 1):
        if name in POWER:
            use, shape = POWER[name]
            ports[name] = (k, use, "bidirectional", shape)
        else:
            ports[name] = (k, "signal", DIRECTIONS[cell.pins[name]], "")
    return ports


def _label_lines(cell):
    ports = _ports(cell)
    pins = [r for r in cell.rects if r.purpose == "pin"]
    lines = []
    for lb in cell.labels:
        if lb.layer not in LABEL_LAYERS:
            raise GeometryError(f"label {lb.text} on {lb.layer} has no Magic type")
        mtype = _lone(lb.layer)
        pt = (_units(lb.x), _units(lb.y)) * 2
        if lb.text not in ports:
            lines.append(f"rlabel {mtype} s {' '.join(map(str, pt))} 0 {lb.text}")
            continue
        k, use, direction, shape = ports[lb.text]
        port = f"port {k} nsew {use} {direction}" + (f" {shape}" if shape else "")
        size = FONT_SIZE[use]
        # the pin shapes under the label: one centred on the label point is the
        # flabel's area, the others go out as rlabels of the same port
        areas = [tuple(_units(v) for v in (r.x0, r.y0, r.x1, r.y1)) for r in pins
                 if r.layer == lb.layer and r.x0 <= lb.x <= r.x1 and r.y0 <= lb.y <= r.y1]
        centred = [a for a in areas if (a[0] + a[2], a[1] + a[3]) == (2 * pt[0], 2 * pt[1])]
        box = centred[0] if centred else pt
        lines += [f"flabel {mtype} s {' '.join(map(str, box))} 0 {FONT} {size} 0 0 0 {lb.text}", port]
        for a in areas:
            if a != box:
                lines += [f"rlabel {mtype} s {' '.join(map(str, a))} 1 {lb.text}", port]
    for name in cell.pins:
        if not any(lb.text == name for lb in cell.labels):
            raise GeometryError(f"pin {name} of {cell.name} has no label")
    for r in pins:
        if not any(lb.layer == r.layer and lb.text in ports and
                   r.x0 <= lb.x <= r.x1 and r.y0 <= lb.y <= r.y1 for lb in cell.labels):
            raise GeometryError(f"{r.layer} pin shape {(r.x0, r.y0, r.x1, r.y1)} has no port label")
    return lines


def text(cell):
    """The .mag file of the cell, as a string."""
    cell.check()
    painted = paint(cell)
    if not painted:
        raise GeometryError(f"cell {cell.name} has no shape Magic can paint")
    out = ["magic", f"tech {TECH}", "magscale 1 2", "timestamp 0"]
    for t, boxes in painted.items():
        out.append(f"<< {t} >>")
        out += ["rect " + " ".join(str(_units(v)) for v in b) for b in boxes]
    labels = _label_lines(cell)
    if labels:
        out += ["<< labels >>"] + labels
    x0, y0, x1, y1 = (_units(v) for v in _bbox(cell))
    out += [
        "<< properties >>",
        f"string FIXED_BBOX {x0} {y0} {x1} {y1}",
        "string LEFclass CORE",
        f"string LEFsite {cell.site}",
        f"string LEFsymmetry {cell.symmetry}",
        "<< end >>",
    ]
    return "\n".join(out) + "\n"


def write(cell, path):
    data = text(cell)
    with open(path, "w") as f:
        f.write(data)
    return path
