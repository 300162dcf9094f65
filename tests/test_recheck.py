"""Constraints in unhurried frames"""
import math
import pathlib
from types import SimpleNamespace

import pytest

from uvera.char import grid, ngspice, search
from uvera.char.deck import Bench
from uvera.studies import recheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
PS = 1e-12


def job(corner, check, edge):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30)
    return recheck.Unhurried(bench, grid.grid("uvera_scff_1", corner), "/tmp/unused", check, edge)


# the tolerance: 5% or 2 ps

@pytest.mark.parametrize("liberty,simulated,fails", [
    (104.9, 100.0, False), (105.1, 100.0, True), (94.9, 100.0, True), (95.1, 100.0, False),
    (-476.0, -500.0, False), (-474.0, -500.0, True),
    (11.9, 10.0, False), (12.1, 10.0, True), (7.9, 10.0, True), (-1.9, 0.0, False)])
def test_error_is_a_share_of_five_percent_or_two_ps(liberty, simulated, fails):
    share = recheck.error(liberty * PS, simulated * PS)
    print(f"{liberty} ps against {simulated} ps: {share:.4f} of the tolerance")
    assert (share > 1) == fails


@pytest.mark.parametrize("errors,worst", [((0.2, 3.0), 3.0), ((3.0, 0.2), 3.0), ((0.5, 0.5, 0.7), 0.7)])
def test_report_names_the_worst_in_either_order(errors, worst):
    found = [{"name": f"f{k}", "simulated_s": 1e-10, "liberty_s": 1e-10, "error": e} for k, e in enumerate(errors)]
    lines = recheck.report(found)
    assert lines[-1] == f"worst_error = {worst:.4f}"
    assert len(lines) == 3 * len(errors) + 1


def test_report_of_nothing_fails():
    with pytest.raises(ValueError):
        recheck.report([])


# frame records and the doubled frame

@pytest.mark.parametrize("short,double,fails", [((100.0, 200.0), (100.9, 200.0), False),
                                                ((100.0, 200.0), (101.1, 200.0), True),
                                                ((100.0, 202.1), (100.0, 200.0), True),
                                                ((100.0, 200.0), (100.0, 198.1), False)])
def test_doubled_frame_may_move_the_reference_one_percent(short, double, fails):
    if fails:
        with pytest.raises(recheck.RecheckError, match="doubling the frame moves"):
            recheck.unmoved(short, double)
    else:
        assert recheck.unmoved(short, double) <= recheck.STABLE


# windows

@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("check,edge", recheck.FIGURES)
def test_searches_end_within_the_resolution_with_the_reference_on_top(corner, check, edge):
    found = job(corner, check, edge)
    bottom, top = found.window(found.long)
    width = (top - bottom) / 2 ** found.halvings()
    print(f"{corner} {check} {edge}: {bottom / PS:.0f} to {top / PS:.0f} ps, {found.halvings()} halvings, {width / PS:.3f} ps")
    assert width <= recheck.RESOLUTION
    assert found.planned == 2 + found.halvings() + 1
    # the doubled frame's reference lies beyond the searched one
    assert found.window(2 * found.long)[1] >= top


# pulse runs

def d_at(events, t):
    before = [level for at, level in events if at <= t]
    return before[-1] if before else 0


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("level", ["high", "low"])
def test_pulses_store_each_value_after_a_held_and_after_a_fired_edge(corner, level):
    found = job(corner, "pulse", level)
    pulses, d, stop = found.pulse_plan(found.long)
    top = found.window(found.long)[1]
    r = recheck.ramp(found.grid.clock_slews[0])
    # a low pulse captures at its end, after a first CLK rise storing 0
    q, fired, histories = (0 if level == "low" else None), None, []
    for start, measured, value in pulses:
        capture = start + top + r if level == "low" else start
        assert d_at(d, capture - found.long) == d_at(d, capture + found.long / 4) == value
        if measured:
            histories.append((value, "fired" if fired else "held"))
        q, fired = value, q != value
    print(f"{corner} {level}: {len(pulses)} pulses, {stop / 1e-9:.1f} ns, {histories}")
    assert histories == [(1, "held"), (0, "fired"), (1, "fired"), (0, "held")]
    assert found.delays == ["d1", "d2", "d3", "d4"]
    assert job(corner, "hold", "rise").delays == ["d1"]


def test_no_such_figure_fails():
    with pytest.raises(ValueError, match="no constraint"):
        job(TT, "recovery", "rise")


# the Liberty's figures

def test_liberty_values_are_the_smallest_slews_of_each_table():
    values = recheck.liberty_values(ROOT / f"views/lib/uvera__{TT}.lib", "uvera_scff_1")
    text = (ROOT / f"views/lib/uvera__{TT}.lib").read_text()
    assert set(values) == set(recheck.FIGURES)
    for value in values.values():
        first = f"{value / 1e-9:.7g}".rstrip("0")
        assert first in text


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(recheck.RecheckError, match="Liberty missing"):
        recheck.liberty_values(tmp_path / "none.lib", "uvera_scff_1")


def test_liberty_without_a_pulse_width_fails(tmp_path):
    text = (ROOT / f"views/lib/uvera__{TT}.lib").read_text().replace('"min_pulse_width"', '"nokit_width"')
    (tmp_path / "lib.lib").write_text(text)
    with pytest.raises(recheck.RecheckError, match="has no pulse high, pulse low"):
        recheck.liberty_values(tmp_path / "lib.lib", "uvera_scff_1")


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "lib.lib").write_text("library (x) { cell (uvera_scff_1) { \n")
    with pytest.raises(recheck.RecheckError):
        recheck.liberty_values(tmp_path / "lib.lib", "uvera_scff_1")


# one search on the extracted netlist

@pytest.fixture(scope="module")
def extracted(tmp_path_factory, extract):
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_scff_1")


def test_hold_search_runs_and_lies_near_the_committed_library(tmp_path, extracted):
    bench = Bench("uvera_scff_1", extracted / "uvera_scff_1.spice", TT)
    found = recheck.Unhurried(bench, grid.grid("uvera_scff_1", TT), tmp_path, "hold", "rise")
    result = found.run()
    given = recheck.liberty_values(ROOT / f"views/lib/uvera__{TT}.lib", "uvera_scff_1")["hold", "rise"]
    print(f"{found.transients} transients: {result['value_s'] / PS:.2f} ps against {given / PS:.2f} ps, "
          f"reference {result['reference_ps']} ps moved {100 * result['moved']:.3f}%")
    assert found.transients <= found.planned
    assert recheck.error(given, result["value_s"]) <= 1
    log = (tmp_path / "hold_rise" / "run.log").read_text()
    assert search.read_reference(log, "hold_rise")[1] == pytest.approx(found.window(found.long)[1] / PS)
    assert math.isfinite(result["moved"])
