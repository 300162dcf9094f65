"""Template, layers and rules against the kit"""
import functools
import os
import re
import xml.etree.ElementTree as ET
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

from uvera.geom.shapes import Device
from uvera.tech import template as T
from uvera.tech.layers import LAYERS, gds_pair
from uvera.tech.rules import RULES

TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INV = "sky130_fd_sc_hd__inv_1"
LYP = "libs.tech/klayout/tech/sky130A.lyp"
MAGIC = "libs.tech/magic/sky130A.tech"
# KLayout decks, in the order they are asked for a rule Magic does not name
KLAYOUT_DECKS = ("libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/klayout/drc/sky130A.lydrc")
PURPOSES = ("drawing", "pin", "label")


# ---------------------------------------------------------------- kit files

def kit_file(rel):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / rel
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


def um_to_nm(value, what):
    nm = round(float(value) * 1000)
    if abs(nm - float(value) * 1000) > 1e-6:
        pytest.fail(f"{what}: {value} um is not a whole nm")
    return nm


# ---------------------------------------------------------------- tech LEF

@functools.lru_cache(None)
def tlef_text():
    return kit_file(TLEF).read_text()


def tlef_block(kind, name):
    m = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                  tlef_text(), re.M | re.S)
    if not m:
        pytest.fail(f"{TLEF}: no {kind} {name} ... END {name}")
    return m.group(1)


def tlef_pair(kind, name, keyword):
    """The two numbers of `keyword a [BY] b ;` in a tech LEF block, in nm."""
    block = tlef_block(kind, name)
    m = re.search(rf"^\s*{keyword}\s+([\d.]+)\s+(?:BY\s+)?([\d.]+)\s*;", block, re.M)
    if not m:
        pytest.fail(f"{TLEF}: {kind} {name} has no parsable {keyword} line")
    return tuple(um_to_nm(v, f"{kind} {name} {keyword}") for v in m.groups())


def test_site_unithd_size():
    assert tlef_pair("SITE", T.SITE, "SIZE") == (T.SITE_W, T.ROW_H)


def test_dbl_site_is_unithddbl_size():
    # uvera_dbl is our own site of the kit's unithddbl size
    assert T.DBL_SITE != "unithddbl"
    assert tlef_pair("SITE", "unithddbl", "SIZE") == (T.SITE_W, T.DBL_H)


def test_li1_tracks():
    assert tlef_pair("LAYER", "li1", "PITCH") == (T.TRACK_XP, T.TRACK_YP)
    assert tlef_pair("LAYER", "li1", "OFFSET") == (T.TRACK_X0, T.TRACK_Y0)


# ---------------------------------------------------------------- inv_1

class Inv:
    """sky130_fd_sc_hd__inv_1 in nm: polygons (paths included) and labels by GDS pair."""

    def __init__(self):
        lib = gdstk.read_gds(str(kit_file(HD_GDS)))
        cells = [c for c in lib.cells if c.name == INV]
        if len(cells) != 1:
            pytest.fail(f"{HD_GDS}: {len(cells)} cells named {INV}")
        cell = cells[0]
        self.scale = lib.unit / 1e-9
        self.polys = defaultdict(list)
        for p in cell.get_polygons(include_paths=True):
            self.polys[(p.layer, p.datatype)].append([tuple(self.nm(v) for v in pt) for pt in p.points])
        self.paths = {(layer, dt) for p in cell.paths for layer, dt in zip(p.layers, p.datatypes)}
        self.labels = [(lb.layer, lb.texttype, lb.text, self.nm(lb.origin[0]), self.nm(lb.origin[1]))
                       for lb in cell.labels]

    def nm(self, v):
        n = round(float(v) * self.scale)
        assert abs(n - float(v) * self.scale) < 1e-3, f"{v} is not a whole nm"
        return n

    def boxes(self, pair):
        out = []
        for pts in self.polys[pair]:
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            out.append((min(xs), min(ys), max(xs), max(ys)))
        return out

    def rects(self, pair, keep=lambda box: True):
        """Bounding boxes of the polygons on pair that `keep` selects, each
        checked to be a rectangle."""
        out = []
        for pts, box in zip(self.polys[pair], self.boxes(pair)):
            if keep(box):
                x0, y0, x1, y1 = box
                assert sorted(pts) == sorted([(x0, y0), (x1, y0), (x1, y1), (x0, y1)]), \
                    f"{pair}: {pts} is not a rectangle"
                out.append(box)
        return out


@functools.lru_cache(None)
def inv():
    return Inv()


def inv_size():
    boxes = inv().rects(gds_pair("boundary"))
    assert len(boxes) == 1, f"inv_1 boundary {gds_pair('boundary')}: {boxes}"
    x0, y0, x1, y1 = boxes[0]
    assert (x0, y0) == (0, 0)
    return x1, y1


def test_inv_boundary_is_row_high_and_sites_wide():
    w, h = inv_size()
    assert h == T.ROW_H
    assert w % T.SITE_W == 0


@pytest.mark.parametrize("layer", ["boundary", "areaid.sc"])
def test_inv_cell_markers_cover_cell(layer):
    w, h = inv_size()
    assert inv().rects(gds_pair(layer)) == [(0, 0, w, h)]


def full_width(pair):
    w, _ = inv_size()
    return sorted((b[1], b[3]) for b in inv().rects(pair, lambda b: (b[0], b[2]) == (0, w)))


def test_met1_rails():
    pair = gds_pair("met1")
    assert pair in inv().paths, "the kit draws the met1 rails as paths"
    h = T.RAIL_M1_HALF
    assert full_width(pair) == [(-h, h), (T.ROW_H - h, T.ROW_H + h)]


def test_li1_rails():
    h = T.RAIL_LI_HALF
    assert full_width(gds_pair("li1")) == [(-h, h), (T.ROW_H - h, T.ROW_H + h)]


def test_rail_mcons():
    w, _ = inv_size()
    boxes = inv().rects(gds_pair("mcon"))
    for y in (0, T.ROW_H):
        on_rail = sorted(b for b in boxes if b[1] < y < b[3])
        assert on_rail, f"no mcon on the rail at y={y}"
        for x0, y0, x1, y1 in on_rail:
            assert (x1 - x0, y1 - y0) == (T.MCON, T.MCON)
            assert y0 + y1 == 2 * y
        xs = [b[0] for b in on_rail]
        assert xs == list(range(T.MCON_X0, w - T.MCON + 1, T.MCON_PITCH))


def test_nwell():
    w, _ = inv_size()
    assert inv().rects(gds_pair("nwell")) == [(-T.NWELL_EXT, T.NWELL_Y0, w + T.NWELL_EXT, T.NWELL_Y1)]


@pytest.mark.parametrize("layer,span", [("nsdm", T.NSDM_Y), ("psdm", T.PSDM_Y), ("hvtp", T.HVTP_Y)])
def test_implant_rows(layer, span):
    w, _ = inv_size()
    assert inv().rects(gds_pair(layer)) == [(0, span[0], w, span[1])]


def test_gate_length():
    poly = [gdstk.Polygon(p) for p in inv().polys[gds_pair("poly")]]
    diff = [gdstk.Polygon(p) for p in inv().polys[gds_pair("diff")]]
    gates = gdstk.boolean(poly, diff, "and")
    assert gates, "inv_1 has no poly over diff"
    for g in gates:
        (x0, _), (x1, _) = g.bounding_box()
        assert round(x1 - x0) == T.L_GATE


@pytest.mark.parametrize("text,layer,purpose,y", [
    ("VPB", "nwell", "label", T.ROW_H),
    ("VNB", "pwell", "label", 0),
    ("VGND", "met1", "label", 0),
    ("VPWR", "met1", "label", T.ROW_H),
])
def test_supply_labels(text, layer, purpose, y):
    found = [lb for lb in inv().labels if lb[2] == text]
    assert found == [(*gds_pair(layer, purpose), text, T.track_x(0), y)]


def test_rail_pins_on_met1_pin():
    boxes = inv().rects(gds_pair("met1", "pin"))
    assert boxes
    for x0, y0, x1, y1 in boxes:
        assert y0 + y1 in (0, 2 * T.ROW_H)


def test_well_pin_on_nwell_pin():
    boxes = inv().rects(gds_pair("nwell", "pin"))
    assert boxes
    for x0, y0, x1, y1 in boxes:
        assert y0 + y1 == 2 * T.ROW_H


def test_li1_pins():
    """Signal labels sit on li1's label pair, each inside a shape on li1's pin pair."""
    label_pair, pin_pair = gds_pair("li1", "label"), gds_pair("li1", "pin")
    labels = [lb for lb in inv().labels if lb[:2] == label_pair]
    pins = inv().rects(pin_pair)
    assert labels and pins
    for *_, text, x, y in labels:
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pins), text
    for x0, y0, x1, y1 in pins:
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for *_, x, y in labels), (x0, y0, x1, y1)


# ---------------------------------------------------------------- KLayout layer properties

@functools.lru_cache(None)
def lyp_entries():
    """name -> set of (layer, datatype) of the .lyp entries 'name - L/D'."""
    try:
        root = ET.parse(kit_file(LYP)).getroot()
    except ET.ParseError as e:
        pytest.fail(f"{LYP}: {e}")
    out = defaultdict(set)
    for prop in root.iter("properties"):
        text = prop.findtext("name") or ""
        m = re.fullmatch(r"(\S+) - (\d+)/(\d+)", text.strip())
        if not m:
            pytest.fail(f"{LYP}: entry name {text!r} is not 'name.purpose - L/D'")
        out[m.group(1)].add((int(m.group(2)), int(m.group(3))))
    return out


@functools.lru_cache(None)
def deck_layers(rel):
    """variable -> (layer, datatype) of a KLayout deck's `name = polygons(L, D)` lines."""
    out = {}
    for line in kit_file(rel).read_text().splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", line)
        if m:
            out[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return out


def kit_pairs(name, purpose):
    """The pairs the kit's KLayout files give a layer name and purpose.

    The .lyp entry 'name.purpose' first; for the drawing purpose also an entry
    'name' with no purpose; else the KLayout DRC deck's `name_with_underscores =
    polygons(L, D)` for the drawing purpose.
    """
    entries = lyp_entries()
    pairs = set(entries.get(f"{name}.{purpose}", ()))
    if purpose == "drawing":
        pairs |= entries.get(name, set())
        if not pairs:
            var = name.replace(".", "_")
            pairs = {deck_layers(KLAYOUT_DECKS[0])[var]} if var in deck_layers(KLAYOUT_DECKS[0]) else set()
    return pairs


LAYER_PURPOSES = [(n, p) for n, layer in LAYERS.items() for p in PURPOSES if getattr(layer, p)]


@pytest.mark.parametrize("name,purpose", LAYER_PURPOSES)
def test_layer_pair_in_klayout(name, purpose):
    pairs = kit_pairs(name, purpose)
    assert pairs, f"the KLayout files do not name {name}.{purpose}"
    assert gds_pair(name, purpose) in pairs


# ---------------------------------------------------------------- Magic tech file

def logical_lines(lines):
    """Lines with comments dropped and backslash continuations joined."""
    out, cur = [], ""
    for line in lines:
        if line.strip().startswith("#"):
            continue
        if line.rstrip().endswith("\\"):
            cur += line.rstrip()[:-1] + " "
            continue
        cur += line
        if cur.strip():
            out.append(cur.strip())
        cur = ""
    if cur.strip():
        out.append(cur.strip())
    return out


def split_styles(lines):
    """style name -> logical lines of a cifoutput/cifinput section."""
    styles, name = {}, None
    for line in lines:
        tok = line.split()
        if tok[0] == "style":
            name = tok[1]
            styles[name] = []
        elif name is not None:
            styles[name].append(line)
    return styles


class Magic:
    def __init__(self):
        raw = kit_file(MAGIC).read_text().splitlines()
        self.sections, name, body = {}, None, None
        for line in raw:
            if name is None:
                if line.strip() and not line.startswith(("#", " ", "\t")):
                    name, body = line.strip(), []
            elif line.rstrip() == "end":
                self.sections[name] = body
                name = None
            else:
                body.append(line)
        if name is not None:
            pytest.fail(f"{MAGIC}: section {name} has no end")
        for need in ("types", "contact", "aliases", "cifoutput", "cifinput", "drc", "extract"):
            if need not in self.sections:
                pytest.fail(f"{MAGIC}: no {need} section")
        self._types()
        self._cifoutput()
        self._cifinput()
        self._drc()

    def section(self, name):
        return logical_lines(self.sections[name])

    def _types(self):
        self.names = {}
        for line in self.section("types"):
            tok = line.split()
            if len(tok) != 2:
                pytest.fail(f"{MAGIC} types: cannot parse {line!r}")
            names = tok[1].split(",")
            for n in names:
                self.names[n] = names[0]
        self.contacts = {}
        for line in self.section("contact"):
            tok = line.split()
            if tok == ["stackable"] or tok[0] == "stackable":
                continue
            if len(tok) < 3 or any(t not in self.names for t in tok):
                pytest.fail(f"{MAGIC} contact: cannot parse {line!r}")
            self.contacts[self.names[tok[0]]] = {self.names[t] for t in tok[1:]}
        self.aliases = {}
        for line in self.section("aliases"):
            tok = line.split()
            if len(tok) != 2:
                pytest.fail(f"{MAGIC} aliases: cannot parse {line!r}")
            self.aliases[tok[0]] = tok[1].split(",")

    def canonical(self, name):
        return self.names.get(name)

    def expand(self, spec, other=()):
        """Types of a comma list: names, aliases, '*type' (the type and its contacts),
        'type/plane'. Names in `other` (CIF templayers) give no types."""
        out = set()
        for tok in spec.split(","):
            tok = tok.split("/")[0]
            star = tok.startswith("*")
            tok = tok.lstrip("*")
            if tok in self.aliases:
                out |= self.expand(",".join(self.aliases[tok]), other)
            elif tok in self.names:
                t = self.names[tok]
                out.add(t)
                if star:
                    out |= {c for c, res in self.contacts.items() if t in res}
            elif tok not in other:
                pytest.fail(f"{MAGIC}: unknown type {tok!r} in {spec!r}")
        return out

    def _cifoutput(self):
        styles = split_styles(self.section("cifoutput"))
        if "gdsii" not in styles:
            pytest.fail(f"{MAGIC} cifoutput: no style gdsii")
        lines = styles["gdsii"]
        temps = {ln.split()[1] for ln in lines if ln.split()[0] == "templayer"}
        self.out_blocks = []
        for line in lines:
            tok = line.split()
            if tok[0] in ("layer", "templayer"):
                block = {"kind": tok[0], "name": tok[1], "shapes": set(), "labels": [], "calma": None}
                if tok[0] == "layer" and len(tok) > 2:
                    block["shapes"] = self.expand(tok[2], temps)
                self.out_blocks.append(block)
            elif tok[0] == "labels" and self.out_blocks:
                self.out_blocks[-1]["labels"].append((self.expand(tok[1], temps), "port" in tok[2:]))
            elif tok[0] == "calma" and self.out_blocks:
                if len(tok) != 3 or not (tok[1].isdigit() and tok[2].isdigit()):
                    pytest.fail(f"{MAGIC} cifoutput: cannot parse {line!r}")
                self.out_blocks[-1]["calma"] = (int(tok[1]), int(tok[2]))

    def writes(self, mtype, kind):
        """GDS pairs cifoutput style gdsii writes for a type: kind 'drawing' (shapes),
        'label' (labels) or 'pin' (port labels)."""
        out = set()
        for b in self.out_blocks:
            if b["kind"] != "layer" or b["calma"] is None:
                continue
            if kind == "drawing" and mtype in b["shapes"]:
                out.add(b["calma"])
            for types, port in b["labels"]:
                if mtype in types and port == (kind == "pin") and kind != "drawing":
                    out.add(b["calma"])
        return out

    def _cifinput(self):
        styles = split_styles(self.section("cifinput"))
        if "sky130" not in styles:
            pytest.fail(f"{MAGIC} cifinput: no style sky130")
        self.in_pairs, self.in_temps, self.in_layers = {}, defaultdict(set), defaultdict(set)
        current = None
        for line in styles["sky130"]:
            tok = line.split()
            if tok[0] == "calma":
                if len(tok) != 4 or not (tok[2].isdigit() and tok[3].isdigit()):
                    pytest.fail(f"{MAGIC} cifinput: cannot parse {line!r}")
                self.in_pairs[tok[1]] = (int(tok[2]), int(tok[3]))
            elif tok[0] == "templayer":
                current = self.in_temps[tok[1]]
                current |= set(tok[2].split(",")) if len(tok) > 2 else set()
            elif tok[0] == "layer":
                mtype = self.canonical(tok[1])
                if mtype is None or len(tok) < 3:
                    pytest.fail(f"{MAGIC} cifinput: cannot parse {line!r}")
                current = self.in_layers[mtype]
                current |= set(tok[2].split(","))
            elif tok[0] == "or" and current is not None:
                current |= set(tok[1].split(","))

    def reads(self, mtype):
        """GDS pairs whose shapes cifinput style sky130 reads into a type."""
        def resolve(name, seen):
            if name in self.in_pairs:
                return {self.in_pairs[name]}
            if name in self.in_temps and name not in seen:
                seen.add(name)
                return set().union(*(resolve(s, seen) for s in self.in_temps[name]))
            return set()
        seen = set()
        return set().union(*(resolve(s, seen) for s in self.in_layers.get(mtype, ())))

    def _drc(self):
        lines = self.section("drc")
        scale = [ln.split() for ln in lines if ln.split()[0] == "scalefactor"]
        if len(scale) != 1 or len(scale[0]) != 2 or not scale[0][1].isdigit():
            pytest.fail(f"{MAGIC} drc: expected one 'scalefactor N' line, got {scale}")
        style = [ln.split() for ln in lines if ln.split()[0] == "cifstyle"]
        if len(style) != 1 or len(style[0]) != 2:
            pytest.fail(f"{MAGIC} drc: expected one 'cifstyle NAME' line, got {style}")
        cif = split_styles(self.section("cifoutput")).get(style[0][1])
        if cif is None:
            pytest.fail(f"{MAGIC}: no cifoutput style {style[0][1]}")
        cifscale = [ln for ln in cif if ln.split()[0] == "scalefactor"]
        m = re.fullmatch(r"scalefactor\s+(\d+)\s+nanometers", cifscale[0]) if len(cifscale) == 1 else None
        if not m:
            pytest.fail(f"{MAGIC} cifoutput {style[0][1]}: no 'scalefactor N nanometers' line")
        # a drc distance d is d / drc-scalefactor internal units of cif-scalefactor nm
        self.drc_nm = int(m.group(1)) / int(scale[0][1])
        self.drc_lines = lines

    def rule_lines(self, name):
        return [ln for ln in self.drc_lines if f"({name})" in ln]

    def rule_value(self, line):
        """The distance of a drc rule line, in nm: its first integer outside the message."""
        body = re.sub(r'"[^"]*"', "", line).split()
        nums = [t for t in body[1:] if t.isdigit()]
        if not nums:
            pytest.fail(f"{MAGIC} drc: no number in {line!r}")
        nm = int(nums[0]) * self.drc_nm
        assert nm == int(nm), line
        return int(nm)

    def device_line(self, model):
        lines = [ln for ln in self.section("extract")
                 if ln.split()[:3] == ["device", "msubcircuit", model]]
        if not lines:
            pytest.fail(f"{MAGIC} extract: no 'device msubcircuit {model}'")
        return lines[0]


@functools.lru_cache(None)
def magic():
    return Magic()


MAGIC_LAYERS = [n for n, layer in LAYERS.items() if layer.magic]


@pytest.mark.parametrize("name", MAGIC_LAYERS)
def test_magic_type(name):
    """The type exists; Magic writes each of our label/pin pairs for it; the
    drawing pair is one Magic writes and reads back as the type, or, where
    Magic writes no shapes of the type, a pair Magic does not read at all."""
    m, layer = magic(), LAYERS[name]
    mtype = m.canonical(layer.magic)
    assert mtype, f"Magic has no type {layer.magic}"
    for purpose in ("label", "pin"):
        pair = getattr(layer, purpose)
        if pair:
            assert pair in m.writes(mtype, purpose), f"{purpose}: Magic writes {m.writes(mtype, purpose)}"
    written = m.writes(mtype, "drawing")
    if written:
        assert layer.drawing in written
        assert layer.drawing in m.reads(mtype)
    else:
        assert layer.label or layer.pin, f"Magic writes nothing of {mtype} we draw"
        assert layer.drawing not in m.in_pairs.values()


def test_nfet_w_min_is_magic_std_cell_width():
    lines = [ln for ln in magic().rule_lines("diff/tap.2") if "standard cell" in ln]
    assert len(lines) == 1, lines
    assert magic().rule_value(lines[0]) == T.NFET_W_MIN


def extract_bound(model, op):
    line = magic().device_line(model)
    m = re.search(rf"\bw{re.escape(op)}([\d.]+)", line)
    if not m:
        pytest.fail(f"{MAGIC} extract: no w{op} bound on {model}")
    return um_to_nm(m.group(1), f"{model} w{op}")


def test_pfet_w_min_is_magic_extract_bound():
    model = Device("M", "pfet", "d", "g", "s", T.PFET_W_MIN).model
    assert extract_bound(model, ">=") == T.PFET_W_MIN


def test_nfet_model_by_width_follows_magic_extract():
    """The nfet model our devices name is the one Magic extracts at that width."""
    for w in (T.NFET_W_MIN, T.PFET_W_MIN):
        model = Device("M", "nfet", "d", "g", "s", w).model
        line = magic().device_line(model)
        m = re.search(r"\bw(<|>=)([\d.]+)", line)
        assert m, line
        bound = um_to_nm(m.group(2), model)
        assert (w < bound) if m.group(1) == "<" else (w >= bound), (w, line)


# ---------------------------------------------------------------- rules

@functools.lru_cache(None)
def deck_rules(rel):
    """rule output name -> list of nm numbers of a KLayout deck's messages '... : X um'."""
    out = defaultdict(list)
    pat = re.compile(r"""\.output\(\s*(['"])([^'"]+)\1\s*,\s*(['"])([^'"]*)\3\s*\)""")
    for line in kit_file(rel).read_text().splitlines():
        if line.lstrip().startswith("#"):
            continue
        for m in pat.finditer(line):
            num = re.search(r"(\d*\.?\d+)\s*um\s*$", m.group(4))
            out[m.group(2)].append(um_to_nm(num.group(1), m.group(2)) if num else None)
    if not out:
        pytest.fail(f"{rel}: no .output(\"rule\", \"message\") lines")
    return out


def klayout_values(name):
    """Numbers the first KLayout deck naming a rule gives it: outputs named
    `name`, `name_<suffix>` or `<prefix>_name` whose message ends in 'X um'."""
    for rel in KLAYOUT_DECKS:
        rules = deck_rules(rel)
        names = [n for n in rules if n == name or n.startswith(name + "_") or n.endswith("_" + name)]
        values = [v for n in names for v in rules[n] if v is not None]
        if values:
            return rel, values
    return None, []


def magic_names(name):
    return bool(magic().rule_lines(name))


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule(name):
    """Magic's first drc line naming (name) gives our number; a rule Magic does
    not name takes the KLayout deck's; a rule in neither fails."""
    lines = magic().rule_lines(name)
    if lines:
        assert magic().rule_value(lines[0]) == RULES[name], lines[0]
        return
    rel, values = klayout_values(name)
    print(f"{name}: not named in {MAGIC}; {rel}: {values}")
    assert values, f"{name} is named neither in {MAGIC} nor in {KLAYOUT_DECKS}"
    assert set(values) == {RULES[name]}, f"{rel}: {values}"


def test_rules_outside_magic_listed():
    """Lists the rules Magic does not name and where the KLayout decks name them."""
    outside = {n: klayout_values(n) for n in sorted(RULES) if not magic_names(n)}
    for n, (rel, values) in outside.items():
        print(f"{n}: {rel or 'no KLayout deck'} {values}")
    assert all(values for _, values in outside.values()), outside
