"""Cycle energy against the Liberty"""
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from uvera.char import grid, libparse, ngspice
from uvera.char.deck import Bench
from uvera.studies import cycle

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
FJ = 1e-15


def job(corner, run):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30)
    return cycle.Cycles(bench, grid.grid("uvera_scff_1", corner), "/tmp/unused", run)


def level(events, at, start=0):
    before = [lvl for t, lvl in events if t <= at]
    return before[-1] if before else start


# the tolerance: 5% or 1 fJ

@pytest.mark.parametrize("liberty,simulated,fails", [(104.9, 100.0, False), (105.1, 100.0, True),
                                                     (94.9, 100.0, True), (95.1, 100.0, False),
                                                     (0.9, 0.0, False), (1.1, 0.0, True), (-1.1, 0.1, True)])
def test_error_is_a_share_of_five_percent_or_one_fj(liberty, simulated, fails):
    share = cycle.error(liberty * FJ, simulated * FJ)
    print(f"{liberty} fJ against {simulated} fJ: {share:.4f} of the tolerance")
    assert (share > 1) == fails


# the figures and the worst

def runs(held0=0.0, held1=0.0, rise=60.0, fall=60.0, every=240.0):
    once = {"held0": held0 * FJ, "rise": rise * FJ, "held1": held1 * FJ, "fall": fall * FJ}
    return {"once_high": dict(once), "once_low": dict(once), "every_high": {"every": every * FJ},
            "every_low": {"every": every * FJ}}


@pytest.mark.parametrize("high,low", [(56.0, 50.0), (50.0, 56.0)])
def test_compare_sets_each_figure_against_the_sum_of_its_phase(high, low):
    found = {f["name"]: f for f in cycle.compare(runs(held0=2.0, held1=6.0, rise=50.0, fall=70.0),
                                                 {"held": 2 * FJ, "change_high": high * FJ, "change_low": low * FJ})}
    # two-cycle windows: a held cycle is half of one
    assert found["held"]["simulated"] == pytest.approx(2 * FJ) and found["held"]["liberty"] == 2 * FJ
    assert found["once_high_change"]["simulated"] == pytest.approx(60 * FJ)
    assert found["once_high_change"]["liberty"] == pytest.approx((4 + high) * FJ)
    assert found["once_low_change"]["liberty"] == pytest.approx((4 + low) * FJ)
    assert found["every_high"]["simulated"] == pytest.approx(30 * FJ)
    assert found["every_high"]["liberty"] == pytest.approx((2 + high) * FJ)
    assert found["every_low"]["liberty"] == pytest.approx((2 + low) * FJ)
    assert [f["gated"] for f in found.values()] == [True, True, True, False, False]


def test_compare_without_every_run_fails():
    partial = runs()
    del partial["every_low"]
    with pytest.raises(cycle.CycleError, match="are not"):
        cycle.compare(partial, {"held": 0.0, "change_high": 60 * FJ, "change_low": 60 * FJ})


@pytest.mark.parametrize("errors,worst", [((0.2, 3.0), 3.0), ((3.0, 0.2), 3.0)])
def test_report_names_the_worst_gated_figure_in_either_order(errors, worst):
    found = [{"name": f"f{k}", "simulated": FJ, "liberty": FJ, "error": e, "gated": True} for k, e in enumerate(errors)]
    found.append({"name": "score", "simulated": FJ, "liberty": FJ, "error": 9.0, "gated": False})
    assert cycle.report(({}, found))[-1] == f"worst_error = {worst:.4f}"


def test_report_of_nothing_gated_fails():
    with pytest.raises(cycle.CycleError):
        cycle.report(({}, [{"name": "score", "simulated": FJ, "liberty": FJ, "error": 0.0, "gated": False}]))


# stimulus

@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("run", cycle.RUNS)
def test_d_moves_in_its_phase_and_q_follows_at_the_next_rise(corner, run):
    clk, d, windows, expect = job(corner, run).plan()
    rises = [t for t, lvl in clk if lvl == 1]
    high = run.endswith("high")
    for t, _lvl in d:
        # in the high phase CLK is 1 when D moves, in the low phase 0
        assert level(clk, t) == (1 if high else 0)
        k = max(i for i, r in enumerate(rises) if r <= t)
        assert abs((t - rises[k]) / cycle.PERIOD - (cycle.LAG + (0 if high else 0.5))) < 1e-9
    for at, q in expect.items():
        # Q a quarter period before a rise, or the run's end, is D at the rise before it
        k = next((i for i, r in enumerate(rises) if r > at), len(rises))
        assert q == level(d, rises[k - 1])
    for start, end, n in windows.values():
        assert end - start == pytest.approx(n * cycle.PERIOD)
    if run.startswith("once"):
        # one D edge in each change window, none in a held one
        for name, (start, end, _n) in windows.items():
            inside = [t for t, _lvl in d if start < t < end]
            assert len(inside) == (0 if name.startswith("held") else 1)


def test_no_such_run_fails():
    with pytest.raises(ValueError, match="no run"):
        job(TT, "once_middle")


# the Liberty's sums

def test_liberty_sums_read_the_committed_tables():
    path = ROOT / f"views/lib/uvera__{TT}.lib"
    sums = cycle.liberty_sums(path, "uvera_scff_1", TT)
    text = path.read_text()
    cell = text[text.index('cell ("uvera_scff_1")'):]
    first = [float(m) for m in re.findall(r'values\("([-0-9.e]+)', cell)]
    assert sums["held"] / 1e-12 == pytest.approx(sum(v for v in first[:2]) + float(
        re.search(r"cell_leakage_power : ([0-9.e-]+)", cell).group(1)) * 1e-9 * cycle.PERIOD / 1e-12, rel=1e-9)
    for phase in ("high", "low"):
        assert np.isfinite(sums[f"change_{phase}"]) and sums[f"change_{phase}"] > 10 * FJ


def d_groups(whens):
    """A cell whose D has an internal_power group of each `when` (None: no when)."""
    groups = "".join(f'internal_power () {{ {f"when : {chr(34)}{w}{chr(34)}; " if w else ""}'
                     f'rise_power ("p") {{ values("{k + 1}"); }} fall_power ("p") {{ values("{k + 1}"); }} }} '
                     for k, w in enumerate(whens))
    lib = libparse.parse(f'library ("l") {{ cell ("c") {{ pin ("D") {{ {groups}}} }} }}')
    return lib.one("cell", "c").one("pin", "D")


@pytest.mark.parametrize("whens,high,low", [(("!CLK", "CLK"), 2, 1), (("CLK", "!CLK"), 1, 2), ((None,), 1, 1)])
def test_d_takes_the_group_of_its_clock_phase(whens, high, low):
    pin = d_groups(whens)
    for is_high, value in ((True, high), (False, low)):
        assert cycle.phase_group(pin, is_high).one("rise_power").numbers("values") == [value]


@pytest.mark.parametrize("whens,match", [(("CLK",), "0 internal_power groups hold with CLK low"),
                                         (("CLK", None), "2 internal_power groups hold with CLK high"),
                                         (("CLK", "nokit"), "is not CLK or !CLK"), ((), "0 internal_power")])
def test_d_without_one_group_for_its_phase_fails(whens, match):
    with pytest.raises(libparse.LibertyError, match=match):
        for is_high in (True, False):
            cycle.phase_group(d_groups(whens), is_high)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(cycle.CycleError, match="Liberty missing"):
        cycle.liberty_sums(tmp_path / "none.lib", "uvera_scff_1", TT)


def test_liberty_without_q_power_fails(tmp_path):
    text = (ROOT / f"views/lib/uvera__{TT}.lib").read_text()
    start = text.index('cell ("uvera_scff_1")')
    cell = text[start:].replace('related_pin : "CLK";\n                rise_power', 'related_pin : "D";\n                rise_power', 1)
    (tmp_path / "lib.lib").write_text(text[:start] + cell)
    with pytest.raises(cycle.CycleError, match="internal_power groups related to CLK"):
        cycle.liberty_sums(tmp_path / "lib.lib", "uvera_scff_1", TT)


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "lib.lib").write_text("library (x) { cell (uvera_scff_1) { \n")
    with pytest.raises(cycle.CycleError):
        cycle.liberty_sums(tmp_path / "lib.lib", "uvera_scff_1", TT)


# one held run on the extracted netlist, against a second integration

@pytest.fixture(scope="module")
def extracted(tmp_path_factory, extract):
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_scff_1")


def test_window_energy_equals_a_numpy_integration_of_the_supplies(tmp_path, extracted):
    bench = Bench("uvera_scff_1", extracted / "uvera_scff_1.spice", TT)
    found = cycle.Cycles(bench, grid.grid("uvera_scff_1", TT), tmp_path, "once_low")
    clk, d, windows, expect = found.plan()
    r = cycle.ramp(found.grid.slews[0])
    stop = max(end for _s, end, _n in windows.values())
    control = [f"alter cl_q = {found.grid.loads[cycle.LOAD] * 1e-12:.6e}", found.pwl("clk", clk, r),
               found.pwl("d", d, r), found.tran(stop, r), "set wr_singlescale", "set wr_vecnames",
               "wrdata supply.txt i(vvpwr) i(vvpb)"]
    ngspice.run(bench.deck("cycle wave", found.body(found.grid.loads[cycle.LOAD]), control), tmp_path / "wave", "run")
    w = ngspice.read_wrdata(tmp_path / "wave" / "supply.txt", ["i(vvpwr)", "i(vvpb)"])
    result = found.run()
    for name, (start, end, _n) in windows.items():
        keep = (w["time"] >= start) & (w["time"] <= end)
        hand = -bench.vdd * np.trapezoid((w["i(vvpwr)"] + w["i(vvpb)"])[keep], w["time"][keep])
        print(f"{name}: meas {result[name] / FJ:.3f} fJ, numpy {hand / FJ:.3f} fJ")
        assert result[name] == pytest.approx(hand, abs=0.5 * FJ, rel=0.02)
    # a change costs scff_1 tens of fJ, a held window next to nothing
    assert result["rise"] > 20 * FJ and abs(result["held0"]) < 2 * FJ
