"""Flop pin capacitance in every state"""
import pathlib
from types import SimpleNamespace

import pytest

from uvera.cells import CELLS
from uvera.char import grid, jobs, ngspice
from uvera.char.deck import Bench
from uvera.studies import pincap

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
FF = 1e-15


def job(corner, pin, other, q, last):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_ddcg_1", corner=corner, process=process, vdd=vdd, devices=40)
    return pincap.StateCharge(bench, grid.grid("uvera_ddcg_1", corner), "/tmp/unused", pin, other, q, last)


def level(events, at):
    """The level a list of (time, level) steps holds just after `at`."""
    return [lvl for t, lvl in events if t <= at][-1]


# the tolerance: 5%

@pytest.mark.parametrize("liberty,simulated,fails", [(10.49, 10.0, False), (10.51, 10.0, True),
                                                     (9.49, 10.0, True), (9.51, 10.0, False)])
def test_error_is_a_share_of_five_percent(liberty, simulated, fails):
    share = pincap.error(liberty * FF, simulated * FF)
    print(f"{liberty} fF against {simulated} fF: {share:.4f} of the tolerance")
    assert (share > 1) == fails


def test_error_of_no_capacitance_fails():
    with pytest.raises(pincap.PinCapError, match="not positive"):
        pincap.error(1 * FF, 0.0)


# the largest state of each pin

def states(rise_d, fall_d):
    """Eight states of each pin at 3 fF, with one D state of its own."""
    out = {pin: {pincap.state_name(pin, *s): {"rise": 3 * FF, "fall": 3 * FF} for s in pincap.STATES}
           for pin in pincap.PINS}
    out["D"]["CLK0_Q1_moved"] = {"rise": rise_d * FF, "fall": fall_d * FF}
    return out


LIB = {"CLK": {"rise": 3 * FF, "fall": 3 * FF, "capacitance": 3 * FF},
       "D": {"rise": 3 * FF, "fall": 3 * FF, "capacitance": 3 * FF}}


def test_compare_takes_the_largest_state_of_each_edge():
    found = {(f["pin"], f["what"]): f for f in pincap.compare(states(11.0, 2.0), LIB)}
    assert found["D", "rise"]["state"] == "CLK0_Q1_moved" and found["D", "rise"]["simulated"] == 11 * FF
    assert found["D", "fall"]["simulated"] == 3 * FF
    assert found["D", "capacitance"]["simulated"] == pytest.approx(7 * FF)
    assert found["D", "rise"]["error"] > 1 and found["CLK", "rise"]["error"] == 0


def test_compare_without_every_state_fails():
    partial = states(3.0, 3.0)
    del partial["D"]["CLK1_Q0_held"]
    with pytest.raises(pincap.PinCapError, match="are not all eight"):
        pincap.compare(partial, LIB)


@pytest.mark.parametrize("errors,worst", [((0.2, 3.0), 3.0), ((3.0, 0.2), 3.0)])
def test_report_names_the_worst_in_either_order(errors, worst):
    found = [{"pin": "D", "what": f"w{k}", "simulated": FF, "liberty": FF, "error": e} for k, e in enumerate(errors)]
    lines = pincap.report(({}, found))
    assert lines[-1] == f"worst_error = {worst:.4f}"


def test_report_of_nothing_fails():
    with pytest.raises(pincap.PinCapError):
        pincap.report(({}, []))


# stimulus

@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("pin", pincap.PINS)
@pytest.mark.parametrize("other,q,last", pincap.STATES)
def test_each_state_is_set_before_its_measured_edges(corner, pin, other, q, last):
    d, clk, edges, checks, stop = job(corner, pin, other, q, last).plan()
    rises = [t for k, (t, lvl) in enumerate(clk) if lvl == 1]
    # the second rise stores q, and the first one stores it already unless Q moves
    assert level(d, rises[1]) == q and level(d, rises[0]) == (q if last == "held" else 1 - q)
    measured = clk if pin == "CLK" else d
    for edge, at in edges.items():
        assert (edge, at) in [("rise" if lvl else "fall", t) for t, lvl in measured]
        # the other input holds its state through the measured edges
        other_events = d if pin == "CLK" else clk
        assert level(other_events, at) == other and checks[at] == q
    assert checks[stop] == (other if pin == "CLK" else q)
    assert max(edges.values()) + job(corner, pin, other, q, last).span <= stop


def test_no_such_state_fails():
    with pytest.raises(ValueError, match="no state"):
        job(TT, "Q", 0, 0, "held")
    with pytest.raises(ValueError, match="no state"):
        job(TT, "D", 0, 0, "fired")


# the Liberty's figures

def test_liberty_values_are_the_committed_ones():
    values = pincap.liberty_values(ROOT / f"views/lib/uvera__{TT}.lib", "uvera_ddcg_1")
    text = (ROOT / f"views/lib/uvera__{TT}.lib").read_text()
    for pin in pincap.PINS:
        for what in ("rise", "fall", "capacitance"):
            assert f"{values[pin][what] / 1e-12:.7g}".rstrip("0") in text


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pincap.PinCapError, match="Liberty missing"):
        pincap.liberty_values(tmp_path / "none.lib", "uvera_ddcg_1")


def test_liberty_without_a_rise_capacitance_fails(tmp_path):
    text = (ROOT / f"views/lib/uvera__{TT}.lib").read_text().replace("rise_capacitance", "nokit_capacitance")
    (tmp_path / "lib.lib").write_text(text)
    with pytest.raises(pincap.PinCapError, match="rise_capacitance"):
        pincap.liberty_values(tmp_path / "lib.lib", "uvera_ddcg_1")


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "lib.lib").write_text("library (x) { cell (uvera_ddcg_1) { \n")
    with pytest.raises(pincap.PinCapError):
        pincap.liberty_values(tmp_path / "lib.lib", "uvera_ddcg_1")


# one state on the extracted netlist, against the characteriser's job

@pytest.fixture(scope="module")
def extracted(tmp_path_factory, extract):
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_ddcg_1")


def test_d_with_q_one_and_clk_low_agrees_with_the_characteriser(tmp_path, extracted):
    """The state the comparator passes D onto its enable in, in two
    simulations with other ramps, windows and decks."""
    bench = Bench("uvera_ddcg_1", extracted / "uvera_ddcg_1.spice", TT)
    g = grid.grid("uvera_ddcg_1", TT)
    ours = {s: pincap.StateCharge(bench, g, tmp_path, "D", *s).run() for s in ((0, 1, "moved"), (0, 0, "moved"))}
    theirs = jobs.Capacitance(bench, g, tmp_path, CELLS["uvera_ddcg_1"]()).run()["D"]["states"]
    for state, found in ours.items():
        pf = theirs[pincap.state_name("D", *state)]
        print(f"D {state}: {found['rise'] / FF:.3f} / {found['fall'] / FF:.3f} fF here, "
              f"{pf[0] * 1e3:.3f} / {pf[1] * 1e3:.3f} fF in the characteriser")
        assert found["rise"] == pytest.approx(pf[0] * 1e-12, rel=0.02)
        assert found["fall"] == pytest.approx(pf[1] * 1e-12, rel=0.02)
    # Q = 1 with CLK low loads D with the enable
    assert ours[0, 1, "moved"]["rise"] > 1.5 * ours[0, 0, "moved"]["rise"]
