"""Pin access"""
import pathlib

import pytest

from uvera.cells import CELLS
from uvera.geom.shapes import Cell
from uvera.layout.pins import LAND, pin_faults
from uvera.tech.rules import RULES as R


PENDING = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "pending"

# listed misses: each cell's faults as found, and its row in signoff/pending
MISSES = {}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_pins_are_reachable(name):
    faults = pin_faults(CELLS[name]())
    if name not in MISSES:
        assert faults == []
        return
    # A listed miss stays a case: it fails as soon as the faults change.
    print("\n".join(faults))
    assert faults == MISSES[name]
    assert f"miss:pins:{name} " in PENDING.read_text()


def one_pin(x=690, y=1190, li=(605, 1105, 775, 1275), met1=None):
    c = Cell("t", 1380, 2720)
    c.pins = {"A": "input"}
    c.add("li1", *li, net="A")
    c.add("li1", x - 85, y - 85, x + 85, y + 85, purpose="pin", net="A")
    c.label("li1", "label", "A", x, y)
    if met1:
        c.add("met1", *met1, net="n1")
    return c


def test_a_pin_on_its_crossing_passes():
    assert pin_faults(one_pin()) == []


def test_a_pin_5nm_off_the_track_fails():
    c = one_pin(x=695, li=(605, 1105, 780, 1275))
    assert any("not a li1 track crossing" in f for f in pin_faults(c))


def test_li1_5nm_short_of_the_mcon_fails():
    assert any("does not hold an mcon" in f for f in pin_faults(one_pin(li=(610, 1105, 775, 1275))))
    assert any("does not hold an mcon" in f for f in pin_faults(one_pin(li=(605, 1105, 775, 1270))))


def test_foreign_met1_at_the_spacing_passes_and_5nm_closer_fails():
    edge = 690 + LAND + R["m1.2"]
    assert pin_faults(one_pin(met1=(edge, 400, edge + 300, 2000))) == []
    assert any("blocks the landing" in f for f in pin_faults(one_pin(met1=(edge - 5, 400, edge + 300, 2000))))
    # the same from the other side
    left = 690 - LAND - R["m1.2"]
    assert pin_faults(one_pin(met1=(left - 300, 400, left, 2000))) == []
    assert any("blocks the landing" in f for f in pin_faults(one_pin(met1=(left - 300, 400, left + 5, 2000))))


def test_a_missing_pin_shape_or_label_fails():
    c = one_pin()
    c.rects = [r for r in c.rects if r.purpose != "pin"]
    assert pin_faults(c) == ["A: no li1 pin shape"]
    c = one_pin()
    c.labels = []
    assert "A: no li1 label" in pin_faults(c)


def test_a_pin_at_the_cell_edge_passes_and_5nm_past_it_fails():
    # a cell as wide as the pin shape's right edge, then 5 nm narrower
    c = one_pin(x=230, li=(145, 1105, 315, 1275))
    c.width = 315
    assert pin_faults(c) == []
    c.width = 310
    assert "A: pin shape outside the cell" in pin_faults(c)
