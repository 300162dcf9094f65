"""scffm_1 layout against its schematic"""
from uvera.cells import CELLS, PLANNED, STORAGE, scff, scffm
from uvera.layout.grid import Router
from uvera.tech import template as T
from uvera.views import datasheet


def test_the_committed_route_file_fits():
    cell = CELLS[scffm.NAME]()
    committed = (scff.ROUTES / f"{scffm.NAME}.route").read_text()
    assert cell.routes_text == committed
    routes, signatures = Router.load(committed)
    assert {"CLK", "D", "Q", "DNR", "DIL"} <= set(signatures)


def test_area_and_lists():
    cell = CELLS[scffm.NAME]()
    area = cell.width * cell.height / 1e6
    print(f"{scffm.NAME}: {cell.width // T.SITE_W} sites, {area:.2f} um2")
    assert area <= 40
    assert STORAGE[scffm.NAME] == scff.STORAGE
    assert scffm.NAME not in PLANNED


def test_edit_figures_cover_every_edit():
    figures = datasheet.edit_figures()
    for variant in ("scff_1", "bridge", "recovery", "slave_cut"):
        for corner in datasheet.CORNERS:
            assert "droop_pct" in figures[variant, corner]
    assert float(figures["bridge", "tt_025C_1v80"]["M3_stress"]) < 0.35
