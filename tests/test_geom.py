"""GDS writer and refused shapes"""
import struct
from collections import Counter

import gdstk
import pytest

from uvera.cells import CELLS
from uvera.geom import gds
from uvera.geom.shapes import Cell, GeometryError, Label, Rect
from uvera.tech import template as T
from uvera.tech.layers import gds_pair

USER_UNIT = 1e-6
DB_UNIT = 1e-9


def nm(v):
    n = round(v * USER_UNIT / DB_UNIT)
    assert abs(n - v * USER_UNIT / DB_UNIT) < 1e-6, v
    return n


@pytest.fixture(params=sorted(CELLS))
def written(request, tmp_path):
    cell = CELLS[request.param]()
    path = gds.write(cell, tmp_path / f"{cell.name}.gds")
    return cell, gdstk.read_gds(str(path))


def test_units(written):
    _, lib = written
    assert lib.unit == pytest.approx(USER_UNIT, rel=1e-12)
    assert lib.precision == pytest.approx(DB_UNIT, rel=1e-12)


def test_one_cell_by_name(written):
    cell, lib = written
    assert [c.name for c in lib.cells] == [cell.name]


def test_rects_read_back(written):
    cell, lib = written
    got = Counter()
    for p in lib.cells[0].polygons:
        pts = [(nm(x), nm(y)) for x, y in p.points]
        xs, ys = [x for x, _ in pts], [y for _, y in pts]
        x0, y0, x1, y1 = min(xs), min(ys), max(xs), max(ys)
        assert sorted(pts) == sorted([(x0, y0), (x1, y0), (x1, y1), (x0, y1)]), pts
        got[(p.layer, p.datatype, x0, y0, x1, y1)] += 1
    want = Counter((*gds_pair(r.layer, r.purpose), r.x0, r.y0, r.x1, r.y1) for r in cell.rects)
    assert len(cell.rects) == sum(want.values()) > 0
    assert got == want


def test_labels_read_back(written):
    cell, lib = written
    got = Counter((lb.layer, lb.texttype, lb.text, nm(lb.origin[0]), nm(lb.origin[1]))
                  for lb in lib.cells[0].labels)
    want = Counter((*gds_pair(lb.layer, lb.purpose), lb.text, lb.x, lb.y) for lb in cell.labels)
    assert cell.labels
    assert got == want


def test_no_paths_or_references(written):
    _, lib = written
    assert not lib.cells[0].paths and not lib.cells[0].references


# ---------------------------------------------------------------- refused shapes

OFF_GRID = 1002
FLOAT = 1000.0


@pytest.mark.parametrize("coords", [
    (0, 0, OFF_GRID, T.MCON), (0, 0, FLOAT, T.MCON), (OFF_GRID, 0, 2000, T.MCON), (0, FLOAT, 1000, T.MCON),
])
def test_rect_refuses(coords):
    with pytest.raises(GeometryError):
        Rect("met1", *coords)


@pytest.mark.parametrize("xy", [(OFF_GRID, 0), (FLOAT, 0), (0, OFF_GRID), (0, FLOAT)])
def test_label_refuses(xy):
    with pytest.raises(GeometryError):
        Label("li1", "label", "A", *xy)


def test_valid_shapes_accepted():
    assert Rect("met1", 0, 0, 1000, T.MCON).w == 1000
    assert Label("li1", "label", "A", 1000, 0).x == 1000


def small_cell(name="uvera_t"):
    return Cell(name, T.SITE_W, T.ROW_H)


def test_empty_cell_refused(tmp_path):
    path = tmp_path / "empty.gds"
    with pytest.raises(GeometryError):
        gds.write(small_cell(), path)
    assert not path.exists()


def test_unknown_layer_refused():
    cell = small_cell()
    with pytest.raises(GeometryError):
        cell.add("met7", 0, 0, 100, 100)
    assert not cell.rects


def test_inverted_rect_refused():
    cell = small_cell()
    with pytest.raises(GeometryError):
        cell.add("met1", 100, 0, 0, 100)
    with pytest.raises(GeometryError):
        cell.add("met1", 0, 100, 100, 0)
    assert not cell.rects


def test_name_with_space_refused(tmp_path):
    cell = small_cell("uvera t")
    cell.add("met1", 0, 0, 100, 100)
    path = tmp_path / "space.gds"
    with pytest.raises(GeometryError):
        gds.write(cell, path)
    assert not path.exists()


# ---------------------------------------------------------------- 8-byte reals

def decode_real8(b):
    """GDSII 8-byte real: sign bit, excess-64 base-16 exponent, 56-bit fraction."""
    assert len(b) == 8
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:], "big")
    return sign * mant / (1 << 56) * 16.0 ** exp


@pytest.mark.parametrize("value,refs", [
    (1e-3, ("3e4189374bc6a7ef", "3e4189374bc6a7f0")),
    (1e-9, ("3944b82fa09b5a54", "3944b82fa09b5a53")),
])
def test_real8(value, refs):
    for ref in refs:
        assert decode_real8(bytes.fromhex(ref)) == pytest.approx(value, rel=1e-15, abs=0)
    ours = gds._real8(value)
    assert ours.hex() in refs
    assert decode_real8(ours) == pytest.approx(value, rel=1e-15, abs=0)


def test_units_record_bytes():
    """The UNITS record of a written cell holds _real8(1e-3) then _real8(1e-9)."""
    data = gds.cell_bytes(CELLS[sorted(CELLS)[0]]())
    pos = 0
    while pos < len(data):
        size, rtype, dtype = struct.unpack(">HBB", data[pos:pos + 4])
        if rtype == 0x03:
            assert dtype == 0x05 and size == 20
            body = data[pos + 4:pos + 20]
            assert decode_real8(body[:8]) == pytest.approx(DB_UNIT / USER_UNIT, rel=1e-15, abs=0)
            assert decode_real8(body[8:]) == pytest.approx(DB_UNIT, rel=1e-15, abs=0)
            return
        assert size >= 4
        pos += size
    pytest.fail("no UNITS record")
