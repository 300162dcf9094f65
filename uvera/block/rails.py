"""Followpin check of a placed block"""
from collections import defaultdict
from dataclasses import dataclass, field

FOLLOWPIN_LAYER = "met1"
# the supply each row wants at its bottom, middle and top edge, by site and orientation
WANTS = {
    ("unithd", "R0"): {"bottom": "GROUND", "top": "POWER"},
    ("unithd", "MX"): {"bottom": "POWER", "top": "GROUND"},
    ("uvera_dbl", "R0"): {"bottom": "GROUND", "middle": "POWER", "top": "GROUND"},
    ("uvera_dbl", "MX"): {"bottom": "GROUND", "middle": "POWER", "top": "GROUND"},
}


class RailError(ValueError):
    pass


@dataclass
class Dump:
    dbu: int = 0
    rows: list = field(default_factory=list)        # (name, site, orient, x0, y0, x1, y1)
    nets: dict = field(default_factory=dict)        # name -> POWER or GROUND
    wires: list = field(default_factory=list)       # (net, layer, shape, x0, y0, x1, y1)
    insts: dict = field(default_factory=dict)       # name -> (master, status, orient, x0, y0, x1, y1)
    pins: list = field(default_factory=list)        # (inst, pin, type, net, layer, x0, y0, x1, y1)


def read(text):
    """A rail dump as rails.tcl writes it; any line it cannot read fails."""
    d = Dump()
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        try:
            if f[0] == "dbu" and len(f) == 2:
                d.dbu = int(f[1])
            elif f[0] == "row" and len(f) == 8:
                d.rows.append((f[1], f[2], f[3], *map(int, f[4:8])))
            elif f[0] == "net" and len(f) == 3 and f[2] in ("POWER", "GROUND"):
                d.nets[f[1]] = f[2]
            elif f[0] == "wire" and len(f) == 8:
                d.wires.append((f[1], f[2], f[3], *map(int, f[4:8])))
            elif f[0] == "inst" and len(f) == 9:
                d.insts[f[1]] = (f[2], f[3], f[4], *map(int, f[5:9]))
            elif f[0] == "pin" and len(f) == 10:
                d.pins.append((f[1], f[2], f[3], f[4], f[5], *map(int, f[6:10])))
            else:
                raise ValueError("unknown record")
        except ValueError as e:
            raise RailError(f"line {k}: {line.strip()!r} ({e})")
    if d.dbu <= 0 or not d.rows or not d.nets:
        raise RailError(f"dump has no dbu, rows or supply nets (dbu {d.dbu}, {len(d.rows)} rows, {len(d.nets)} nets)")
    return d


def placed(box, inst):
    """A pin box of the master's frame, placed by the instance's orientation."""
    _, _, orient, x0, y0, x1, y1 = inst
    w, h = x1 - x0, y1 - y0
    bx0, by0, bx1, by1 = box
    if orient == "R0":
        return x0 + bx0, y0 + by0, x0 + bx1, y0 + by1
    if orient == "MX":
        return x0 + bx0, y1 - by1, x0 + bx1, y1 - by0
    if orient == "MY":
        return x1 - bx1, y0 + by0, x1 - bx0, y0 + by1
    if orient == "R180":
        return x1 - bx1, y1 - by1, x1 - bx0, y1 - by0
    raise RailError(f"orientation {orient} of a row cell")


def check(d, placed_cells=False):
    """Every followpin against the rows beside it and, once the cells are
    placed, every flop rail against the followpins under it. Returns (errors,
    counts)."""
    errors = []
    followpins = [w for w in d.wires if w[1] == FOLLOWPIN_LAYER and w[2] == "FOLLOWPIN"]
    if not followpins:
        return ["no met1 followpins in the dump"], {}
    for net, *_ in followpins:
        if net not in d.nets:
            errors.append(f"followpin on {net}, which is no supply net")

    # gather what the rows want on each line
    wanted = defaultdict(list)
    for name, site, orient, x0, y0, x1, y1 in d.rows:
        want = WANTS.get((site, orient))
        if want is None:
            errors.append(f"row {name}: site {site} in orientation {orient} is not known")
            continue
        lines = {"bottom": y0, "top": y1, "middle": (y0 + y1) // 2}
        for edge, kind in want.items():
            wanted[lines[edge]].append((name, edge, kind, x0, x1))

    # match followpins to lines
    for y, rows in sorted(wanted.items()):
        kinds = {kind for _, _, kind, _, _ in rows}
        if len(kinds) > 1:
            names = ", ".join(f"{n} {e} {k}" for n, e, k, _, _ in rows)
            errors.append(f"rows disagree on the line at y = {y}: {names}")
            continue
        kind = kinds.pop()
        for name, edge, _, x0, x1 in rows:
            on = [w for w in followpins if w[4] <= y <= w[6] and w[3] < x1 and w[5] > x0]
            if not on:
                errors.append(f"row {name}: no followpin on its {edge} edge at y = {y}")
            for net, *_ in on:
                if d.nets.get(net) != kind:
                    errors.append(f"row {name}: its {edge} edge at y = {y} wants {kind}, the followpin is {net}")

    # match each flop rail to the followpins under it
    flops = 0
    for inst, pin, kind, net, layer, *box in d.pins if placed_cells else ():
        if layer != FOLLOWPIN_LAYER:
            continue
        if inst not in d.insts:
            errors.append(f"pin {inst}/{pin} of no dumped instance")
            continue
        if d.insts[inst][1] in ("NONE", "UNPLACED"):
            errors.append(f"{inst} is not placed")
            continue
        flops += 1
        x0, y0, x1, y1 = placed(box, d.insts[inst])
        if net == "-" or d.nets.get(net) != kind:
            errors.append(f"{inst}/{pin} ({kind}) is on net {net}")
        under = [w for w in followpins if w[3] < x1 and w[5] > x0 and w[4] < y1 and w[6] > y0]
        if not under:
            errors.append(f"{inst}/{pin} at y {y0} to {y1}: no followpin under it")
        for wnet, *_ in under:
            if wnet != net:
                errors.append(f"{inst}/{pin} ({net}) lies on a followpin of {wnet}")
    counts = {"rows": len(d.rows), "followpins": len(followpins), "lines": len(wanted), "pin shapes": flops}
    return errors, counts


def main(path, placed_cells=False):
    try:
        with open(path) as f:
            errors, counts = check(read(f.read()), placed_cells)
    except (OSError, RailError) as e:
        print(f"uvera rails: {e}")
        return 1
    print("uvera rails: " + ", ".join(f"{v} {k}" for k, v in counts.items()) + f", {len(errors)} errors")
    for e in errors[:50]:
        print(f"uvera rails: {e}")
    return 1 if errors else 0
