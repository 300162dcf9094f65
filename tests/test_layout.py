"""Row builder and grid router"""
from types import SimpleNamespace

import pytest

from uvera.cells import CELLS
from uvera.geom.shapes import Cell, Device, GeometryError
from uvera.layout.frame import frame
from uvera.layout.grid import LI1, MET1, REACH_X, REACH_Y, RouteError, Router
from uvera.layout.rows import Builder, Strip
from uvera.tech import template as T


def test_two_nets_keep_out_of_reach():
    r = Router(4600, 2720)
    a = [{(LI1, 4, 4)}, {(LI1, 30, 4)}]
    b = [{(LI1, 10, 2)}, {(LI1, 10, 10)}]
    for net, ts in (("A", a), ("B", b)):
        for t in ts:
            r.claim(net, t, draw=True)
    r.route_all([("A", "A", a), ("B", "B", b)])
    for na in r.drawn["A"]:
        for nb in r.drawn["B"]:
            assert abs(na[1] - nb[1]) > REACH_X or abs(na[2] - nb[2]) > REACH_Y or na[0] != nb[0]
    print(f"A {len(r.drawn['A'])} nodes, B {len(r.drawn['B'])} nodes")


def test_a_walled_in_terminal_fails():
    r = Router(2300, 2720)
    r.claim("A", {(LI1, 10, 8)})
    r.claim("A", {(LI1, 3, 3)})
    wall = {(layer, i, j) for layer in (LI1, MET1) for i in range(0, 21) for j in range(0, 17)
            if max(abs(i - 10), abs(j - 8)) == 3}
    r.forbid(wall)
    with pytest.raises(RouteError):
        r.route_all([("A", "A", [{(LI1, 10, 8)}, {(LI1, 3, 3)}])], rounds=2)


def test_a_claim_within_reach_of_another_net_fails():
    r = Router(2300, 2720)
    r.claim("A", {(LI1, 5, 5)})
    with pytest.raises(RouteError):
        r.claim("B", {(LI1, 5 + REACH_X, 5 + REACH_Y)})
    r.claim("B", {(LI1, 5 + REACH_X + 1, 5)})


@pytest.mark.parametrize("nodes, fill", [
    ([(4, 4), (6, 4)], (5, 4)),
    ([(4, 4), (5, 5)], None),
])
def test_cleanup_closes_notches_and_necks(nodes, fill):
    r = Router(2300, 2720)
    for i, j in nodes:
        r.owner[(LI1, i, j)] = "A"
        r.drawn["A"].add((LI1, i, j))
    r.fixed = dict(r.owner)
    r.cleanup("A")
    drawn = {(i, j) for _, i, j in r.drawn["A"]}
    if fill:
        assert fill in drawn
    else:
        assert {(5, 4), (4, 5)} & drawn
    assert r.unfilled == []


def flop(devices, width=12):
    c = Cell("t_flop", width * T.SITE_W, T.DBL_H, site=T.DBL_SITE)
    c.devices = devices
    c.pins = {"A": "input"}
    return c


def test_a_device_on_the_wrong_nodes_fails():
    c = flop([Device("M1", "nfet", "X", "A", "VGND", 420)])
    b = Builder(c, [Strip("mN", [("Y", 3), ("M1", 5), ("VGND", 7)])], set(), {})
    with pytest.raises(GeometryError, match="joins"):
        b.place()


@pytest.mark.parametrize("node, ok", [(9, False), (8, True)])
def test_a_jog_needs_poly7_room_on_the_wider_gate(node, ok):
    c = flop([Device("M1", "nfet", "X", "A", "VGND", 420), Device("M2", "nfet", "Y", "A", "X", 650)])
    b = Builder(c, [Strip("mN", [("VGND", 3), ("M1", 5), ("X", node), ("M2", 11), ("Y", 13)])], set(), {})
    if ok:
        b.place()
    else:
        with pytest.raises(GeometryError, match="poly.7"):
            b.place()


def test_a_pin_off_a_track_crossing_fails():
    c = flop([Device("M1", "nfet", "A", "A", "VGND", 420)])
    b = Builder(c, [Strip("mN", [("A", 3), ("M1", 5), ("VGND", 7)])], set(), {"A": (11, 9)})
    b.rails()
    with pytest.raises(GeometryError, match="track crossing"):
        b.place_pins()


def test_a_pin_keeps_other_met1_off_its_landing():
    c = flop([Device("M1", "nfet", "A", "A", "VGND", 420)])
    b = Builder(c, [Strip("mN", [("A", 3), ("M1", 5), ("VGND", 7)])], set(), {"A": (14, 9)})
    b.rails()
    b.place_pins()
    r = b.router
    # the landing with m1.2 round it reaches 3 lines in x and 2 rows in y
    assert not r.usable("B", (MET1, 17, 9)) and r.usable("B", (MET1, 18, 9))
    assert not r.usable("B", (MET1, 11, 9)) and r.usable("B", (MET1, 10, 9))
    assert not r.usable("B", (MET1, 14, 11)) and r.usable("B", (MET1, 14, 12))
    assert r.usable("A", (MET1, 14, 9))
    # a stored route of another net across the landing no longer fits
    assert not b.fits("B", {(MET1, 16, 9)})
    assert b.fits("B", {(MET1, 18, 9)})


def test_a_kept_via_keeps_its_landing_from_new_met1():
    r = Router(4600, 2720)
    r.allow_vias({(i, j) for i in range(41) for j in range(17)})
    kept = {"K": ("K", ({(LI1, 10, 5), (MET1, 10, 5)}, set(), {(10, 5)}))}
    # li1 walled off between N's terminals, so N must cross on met1
    r.forbid({(LI1, i, j) for i in range(41) for j in range(3, 8)})
    n = [{(LI1, 13, 1)}, {(LI1, 13, 9)}]
    for t in n:
        r.claim("N", t, draw=True)
    r.route_all([("N", "N", n)], known=kept)
    m1 = {(i, j) for layer, i, j in r.drawn["N"] if layer == MET1}
    assert m1
    # the via's 0.29 landing keeps met1 of N four lines off in its row
    assert all(abs(i - 10) > 3 for i, j in m1 if j == 5)


ROW_CELLS = sorted(name for name, make in CELLS.items() if make().site == T.SITE)


def test_the_row_cells_are_listed():
    assert ROW_CELLS == ["uvera_dqcmp_1", "uvera_xor2_1"]


@pytest.mark.parametrize("name", ROW_CELLS)
def test_a_row_cell_has_no_met1_or_mcon_but_the_rails(name):
    cell = CELLS[name]()
    bare = frame(Cell(name, cell.width, cell.height))

    # compare with the frame's own rails and their mcons
    def metal(c):
        return sorted((r.layer, r.purpose, r.net, r.x0, r.y0, r.x1, r.y1)
                      for r in c.rects if r.layer in ("met1", "mcon"))
    got, rails = metal(cell), metal(bare)
    assert rails, "the frame draws no rails"
    assert got == rails, f"{name}: met1 or mcon beyond the rails: {sorted(set(got) - set(rails))[:3]}"
    print(f"{name}: {len(got)} met1 and mcon shapes, all the frame's rails")



def test_route_again_without_keep_fails():
    from uvera import cli
    with pytest.raises(SystemExit, match="needs --keep"):
        cli.main(["route", "--cell", "uvera_scffm_1", "--again", "QD"])


def met1_of(cell, net):
    return sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == "met1" and r.net == net)


def test_boxes_joined_by_their_own_met1_leave_no_gap():
    # a track wire, a via landing under its end and a wire leaving the landing downwards
    c = Cell("t", 9660, 5440)
    for box in ((6640, 2140, 8770, 2280), (8480, 2095, 8770, 2140), (8555, 580, 8695, 2095)):
        c.add("met1", *box, net="DB")
    before = met1_of(c, "DB")
    Builder.close_met1_gaps(SimpleNamespace(cell=c, pins={}))
    assert met1_of(c, "DB") == before


def test_a_real_gap_beside_it_is_still_closed():
    c = Cell("t", 9660, 5440)
    c.add("met1", 1000, 1000, 2000, 1140, net="A")
    c.add("met1", 2100, 1000, 3000, 1140, net="A")
    Builder.close_met1_gaps(SimpleNamespace(cell=c, pins={}))
    assert (1000, 1000, 3000, 1140) in met1_of(c, "A")


def test_a_bridge_keeps_off_another_pins_landing():
    # D's landing at line 34, row 7; the whole box bridging DB's two pieces would come within m1.2 of it
    c = Cell("t", 9660, 5440)
    c.add("met1", 4100, 1500, 4600, 1640, net="DB")
    c.add("met1", 4640, 600, 4780, 1460, net="DB")
    Builder.close_met1_gaps(SimpleNamespace(cell=c, pins={"D": (34, 7)}))
    landing = (3910 - 145, 1190 - 145, 3910 + 145, 1190 + 145)
    for x0, y0, x1, y1 in met1_of(c, "DB"):
        gap_x = max(landing[0] - x1, x0 - landing[2], 0)
        gap_y = max(landing[1] - y1, y0 - landing[3], 0)
        assert gap_x * gap_x + gap_y * gap_y >= 140 * 140, (x0, y0, x1, y1)
    assert len(met1_of(c, "DB")) > 2


@pytest.mark.parametrize("module", ["scffm", "ddcg"])
def test_a_flops_drawn_devices_are_its_schematic_each_in_one_strip(module):
    import importlib
    family = importlib.import_module(f"uvera.cells.{module}")
    cell = CELLS[family.NAME]()
    drawn = sorted((d.name, d.kind, d.d, d.g, d.s, d.w) for d in cell.devices)
    sheet = sorted((d.name, d.kind, d.d, d.g, d.s, d.w) for d in family.schematic())
    print(f"{family.NAME}: {len(drawn)} devices")
    assert drawn == sheet
    placed = [item[0] for _, items in family.STRIPS for item in items[1::2]]
    assert sorted(placed) == sorted(d.name for d in family.schematic())
