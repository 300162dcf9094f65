"""scffm_1 layout against its schematic, and its schematic in D's odd cases"""
import pathlib
import sys

import pytest

from uvera.cells import CELLS, PLANNED, STORAGE, scff, scffm
from uvera.layout.grid import Router
from uvera.studies.bench import FlopBench
from uvera.studies.function import Function
from uvera.tech import template as T
from uvera.views import datasheet

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases" / "scffm"))
import edits  # noqa: E402
import phases  # noqa: E402


def test_the_committed_route_file_fits():
    cell = CELLS[scffm.NAME]()
    committed = (scff.ROUTES / f"{scffm.NAME}.route").read_text()
    assert cell.routes_text == committed
    routes, signatures = Router.load(committed)
    assert {"CLK", "D", "Q", "MR", "G30"} <= set(signatures)


PENDING = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "pending"


def test_area_and_lists():
    cell = CELLS[scffm.NAME]()
    area = cell.width * cell.height / 1e6
    print(f"{scffm.NAME}: {cell.width // T.SITE_W} sites, {area:.2f} um2")

    # list the miss against the 40 um2 goal in signoff/pending
    listed = f"uvera:goals:{scffm.NAME}.area_um2" in PENDING.read_text()
    assert area <= 40 or listed
    assert STORAGE[scffm.NAME] == scff.STORAGE + ("G30",)
    assert scffm.NAME not in PLANNED


def test_edit_figures_cover_every_variant():
    figures = datasheet.edit_figures()
    for steps in edits.VARIANTS:
        for corner in edits.CORNERS:
            line = figures[edits.name_of(steps), corner]
            missing = [k for k in edits.KEYS if k not in line]
            print(f"{edits.name_of(steps)} at {corner}: {line['verdict']}")
            assert not missing, (edits.name_of(steps), corner, missing)
    assert float(figures["bridge", "tt_025C_1v80"]["M3_stress"]) < 0.35


# the chosen form at schematic level, tt_025C_1v80

@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    devices = scffm.schematic()
    folder = tmp_path_factory.mktemp("chosen")
    print(f"chosen: {', '.join(scffm.CHOSEN)}, {len(devices)} devices")
    return devices, lambda sub: FlopBench(scffm.NAME, edits.netlist(devices), "tt_025C_1v80", folder / sub)


def test_chosen_takes_random_d(chosen):
    devices, bench = chosen
    errors = Function(bench("function")).run()
    print(f"chosen: {len(errors)} errors in {Function.cycles} random cycles")
    assert errors == []


def report(result):
    """Print the worst check and every failed one; return the failed ones as text."""
    ok, (check, off), failed = result
    print(f"worst: {check.node} {100 * off:.2f}% of vdd off its rail in {check.case}")
    out = [f"{c.case}: {c.node} {100 * off:.2f}% off its rail" for c, off in failed]
    for line in out:
        print(f"  {line}")
    return out


def test_chosen_takes_the_last_of_two_d_changes_in_one_low_phase(chosen):
    devices, bench = chosen
    assert report(phases.LowPhase(bench("lowphase"), edits.inner_nodes(devices)).run()) == []


def test_chosen_holds_through_a_d_change_in_the_middle_of_the_high_phase(chosen):
    devices, bench = chosen
    assert report(phases.HighPhase(bench("highphase"), edits.inner_nodes(devices), shares=(0.5,)).run()) == []
