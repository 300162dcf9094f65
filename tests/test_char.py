"""Characteriser"""
import pathlib
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from uvera.cells import CELLS
from uvera.char import characterise, grid, jobs, liberty, ngspice, search, specify
from uvera.char.deck import Bench, CharError, ramp_points
from uvera.char.libparse import LibertyError, parse

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, extract):
    """The row and flop cells as `signoff extract` writes them."""
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_xor2_1", "uvera_dqcmp_1", "uvera_scff_1")


# side states and picks

def test_side_states_of_xor():
    found = jobs.side_states("(A&!B) | (!A&B)", "A", ["A", "B"])
    assert found == {"positive_unate": [{"B": 0}], "negative_unate": [{"B": 1}]}


def test_side_states_of_and3_has_one_state():
    found = jobs.side_states("A&B&C", "B", ["A", "B", "C"])
    assert found == {"positive_unate": [{"A": 1, "C": 1}]}


@pytest.mark.parametrize("scores,best", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([3.0, 3.0], 0), ([1.0, 5.0, 2.0], 1)])
def test_slowest_picks_the_largest_in_either_order(scores, best):
    assert jobs.slowest(scores) == best


def test_slowest_refuses_a_missing_delay():
    with pytest.raises(ValueError):
        jobs.slowest([1.0, float("nan")])
    with pytest.raises(ValueError):
        jobs.slowest([])


@pytest.mark.parametrize("values,best", [({"B0": 4.0, "B1": 4.5}, 4.5), ({"B0": 4.5, "B1": 4.0}, 4.5)])
def test_largest_capacitance_state_in_either_order(values, best):
    assert jobs.largest(values) == best


@pytest.mark.parametrize("values,state", [({"a": 4.0, "b": 4.5}, "b"), ({"a": 4.5, "b": 4.0}, "a"),
                                          ({"a": 4.5, "b": 4.5}, "a")])
def test_largest_state_in_either_order_and_the_first_of_equal_ones(values, state):
    assert jobs.largest_state(values) == state


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        jobs.largest_state({})


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("cell", ["uvera_scff_1", "uvera_scffm_1", "uvera_ddcg_1"])
def test_flop_capacitance_moves_each_input_in_every_state_of_the_other_and_of_q(corner, cell):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell=cell, corner=corner, process=process, vdd=vdd, devices=30)
    job = jobs.Capacitance(bench, grid.grid(cell, corner), "/tmp/unused", CELLS[cell]())
    cases, _r = job.cases()
    assert job.planned == len(cases) == 2

    def level(events, at):
        return [lvl for t, lvl in events if t <= at][-1]

    seen = set()
    for events, measures, span, stored, stop in cases:
        clk, d = events["CLK"], events["D"]
        rises = [t for (t, lvl), (_t, was) in zip(clk[1:], clk) if lvl == 1 and was == 0]
        for pin, name, t_rise, t_fall in measures:
            other, q, last = int(name.split("_")[0][-1]), int(name.split("_Q")[1][0]), name.rsplit("_", 1)[1]
            seen.add((pin, other, q, last))
            # the two rises before the state's first edge store q; the first stores it already unless Q moves
            before = [t for t in rises if t < min(t_rise, t_fall)]
            if pin == "CLK":
                before = [t for t in rises if t < t_fall]
            assert level(d, before[-1]) == q and level(d, before[-2]) == (q if last == "held" else 1 - q)
            side, moved = (d, clk) if pin == "CLK" else (clk, d)
            for edge, at in (("rise", t_rise), ("fall", t_fall)):
                assert level(side, at) == other and stored[at] == q
                assert level(moved, at) == (1 if edge == "rise" else 0) and level(moved, at - span / 2) != level(moved, at)
            after = [lvl for t, lvl in stored.items() if abs(t - max(t_rise, t_fall) - span) < 1e-15]
            assert after == [other if pin == "CLK" else q]
        assert max(stored) == stop and span >= jobs.LONG[process]
    assert seen == {(p, o, q, last) for p in ("CLK", "D") for o in (0, 1) for q in (0, 1) for last in ("moved", "held")}


def energy_job(corner, pin):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30)
    return jobs.InputEnergy(bench, grid.grid("uvera_scff_1", corner), "/tmp/unused", pin)


def stored(clk, d, at):
    """Q just after `at`: D at the last CLK rise before it, 0 before any."""
    rises = [t for (t, lvl), (_t, was) in zip(clk, [(0, 0)] + clk) if lvl == 1 and was == 0 and t <= at]
    return [lvl for t, lvl in [(0, 0)] + d if t <= rises[-1]][-1] if rises else 0


@pytest.mark.parametrize("corner", [TT, SS])
def test_clk_energy_windows_hold_one_edge_each_and_name_held_and_storing_falls(corner):
    job = energy_job(corner, "CLK")
    half = 1e-9
    t = [0.1e-9 + k * half for k in range(17)]
    clk, d, windows = job.sequence(t, 1e-11)
    for key, (t0, q) in windows.items():
        inside = [(tt, lvl) for tt, lvl in clk + d if t0 - 1e-15 <= tt < t0 + half - 1e-15]
        assert inside == [(t0, 1 if key.startswith("rise") else 0)] and stored(clk, d, t0 + half - 1e-15) == q
        if key.startswith("rise"):
            # a held rise finds D at Q
            assert stored(clk, d, t0 - 1e-15) == [lvl for tt, lvl in [(0, 0)] + d if tt <= t0][-1]
        else:
            # a held fall follows a rise that kept Q, an after window one that stored anew
            last = [tt for tt, lvl in clk if lvl == 1 and tt <= t0][-1]
            assert (stored(clk, d, last - 1e-15) != stored(clk, d, last)) == key.startswith("after")


@pytest.mark.parametrize("corner", [TT, SS])
def test_d_energy_windows_move_d_in_each_phase_and_take_the_write_at_the_next_fall(corner):
    job = energy_job(corner, "D")
    half = 1e-9
    t = [0.1e-9 + k * half for k in range(17)]
    clk, d, windows = job.sequence(t, 1e-11)
    level = lambda events, at: [lvl for tt, lvl in [(0, 0)] + events if tt <= at][-1]
    for key, (t0, q) in windows.items():
        inside = [(tt, lvl) for tt, lvl in clk + d if t0 - 1e-15 <= tt < t0 + half - 1e-15]
        assert len(inside) == 1 and inside[0][0] == t0 and stored(clk, d, t0 + half - 1e-15) == q
        if key.startswith("low") or key.startswith("high"):
            # D moves with CLK low or high
            assert inside[0] in d and level(clk, t0) == (0 if key.startswith("low") else 1)
        else:
            # a CLK fall: after D moved in the high phase, or with D and the master at Q
            assert inside[0] == (t0, 0) and inside[0] in clk
            assert (level(d, t0) != q) == key.startswith("write")
    assert windows["write1"][0] > windows["high_rise"][0] > windows["held0"][0]
    assert windows["write0"][0] > windows["high_fall"][0] > windows["held1"][0]


# ramps

def test_ramp_keeps_its_half_swing_times():
    points = ramp_points([(1e-9, 1), (3e-9, 0)], 1.8, 0.5e-9, 0)
    assert np.allclose(points, [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.8), (3e-9, 1.8), (3.5e-9, 0.0)], rtol=1e-12, atol=0)


def test_short_pulse_turns_into_a_triangle_on_the_same_slopes():
    points = ramp_points([(1e-9, 1), (1.1e-9, 0)], 1.8, 0.5e-9, 0)
    t, v = np.array(points).T
    assert np.all(np.diff(t) > 0)
    # the 50% crossings stay those of full ramps: 1.25 ns and 1.35 ns
    rising = np.interp(0.9, v[1:3], t[1:3])
    falling = np.interp(0.9, v[2:4][::-1], t[2:4][::-1])
    assert rising == pytest.approx(1.25e-9) and falling == pytest.approx(1.35e-9)


# the halving search record

def halving(tag="x", lo=-100.0, hi=100.0, steps=4, edge=30.0, top=None):
    """The record halve() writes for runs that pass from `edge` up; top is the
    s of a passed reference run standing for the window's top."""
    lines = [f"ref {tag} 1 {hi if top is None else top:g}", f"window {tag} {lo:g} {hi:g}"]
    tried = {"top": top is not None, "bottom": False}
    for n in range(steps):
        mid = (lo + hi) / 2
        ok = int(mid >= edge)
        lines.append(f"step {tag} {n} {mid:g} {ok} 123.4")
        lo, hi = (lo, mid) if ok else (mid, hi)
        tried["top" if ok else "bottom"] = True
    for side, value in (("top", hi), ("bottom", lo)):
        if not tried[side]:
            lines.append(f"end {tag} {side} {value:g} {int(value >= edge)} 123.4")
    lines.append(f"result {tag} {hi:g}")
    return "\n".join(lines) + "\n"


def read_halving(text, steps=4, **kwargs):
    at, top = search.read_reference(text, "x")
    return search.read(text, "x", steps, after=at, **kwargs)


def test_halving_gives_the_last_passing_value_with_no_end_run():
    assert read_halving(halving()) == (37.5, 12.5, 4)


@pytest.mark.parametrize("edge,value", [(-99.5, -87.5), (99.5, 100.0)])
def test_halving_runs_the_end_no_halving_reached(edge, value):
    found, width, ran = read_halving(halving(edge=edge))
    print(f"edge {edge} ps: {found} ps after {ran} runs")
    assert found == value and width == 12.5 and ran == 5


@pytest.mark.parametrize("edge,side", [(-100.5, "bottom passes"), (100.5, "top fails")])
def test_halving_window_just_short_of_the_edge_fails(edge, side):
    with pytest.raises(search.SearchError, match=f"does not bracket \\(the {side}"):
        read_halving(halving(edge=edge))


def test_halving_with_the_reference_as_its_top_runs_no_top():
    text = halving(edge=100.5, top=100.0)
    assert "end x" not in text
    assert read_halving(text, top=100.0) == (100.0, 12.5, 4)


def test_halving_reference_away_from_the_top_fails():
    with pytest.raises(search.SearchError, match="not at the window top"):
        read_halving(halving(edge=100.5, top=100.0), top=99.9)


@pytest.mark.parametrize("edge,old,new,match", [
    (-99.5, "end x bottom -100 0 123.4\n", "", "ends run"),
    (30.0, "result", "end x top 37.5 1 123.4\nresult", "ends run"),
    (99.5, "end x top 100 1 123.4\n", "end x top 100 1 123.4\nend x top 100 1 123.4\n", "ends run"),
    (30.0, "step x 1 50 1", "step x 1 40 1", "midpoint"),
    (30.0, "step x 2 25 0", "step x 3 25 0", "numbered"),
    (30.0, "result x 37.5", "result x 50", "not the last passing"),
    (30.0, "window x -100 100", "window x -100 100.1", "not 200 ps wide")])
def test_halving_record_that_does_not_hold_fails(edge, old, new, match):
    text = halving(edge=edge)
    assert old in text
    with pytest.raises(search.SearchError, match=match):
        read_halving(text.replace(old, new), width=200.0)


def test_halving_window_width_within_print_rounding_holds():
    text = halving().replace("window x -100 100", "window x -100 100.002")
    assert read_halving(text, width=200.0)[0] == pytest.approx(37.5, abs=0.01)


@pytest.mark.parametrize("steps", [3, 5])
def test_halving_count_off_by_one_fails(steps):
    with pytest.raises(search.SearchError, match="unconverged"):
        read_halving(halving(steps=steps))


@pytest.mark.parametrize("line", ["step x 1 abc 0 123.4", "step x 1 -50 0.5 123.4", "end x middle 100 1 123.4",
                                  "result x", "window x -100", "ref x yes 100", "step x 1 -50 0 123.4 9"])
def test_halving_garbled_line_fails(line):
    text = halving().replace("step x 1 50 1 123.4", line).replace("ref x 1 100", line if "ref" in line else "ref x 1 100")
    assert line in text
    with pytest.raises(search.SearchError, match="garbled"):
        read_halving(text)


@pytest.mark.parametrize("drop", ["ref", "window", "result"])
def test_halving_missing_line_fails(drop):
    text = "".join(line + "\n" for line in halving().splitlines() if not line.startswith(drop))
    with pytest.raises(search.SearchError, match="reference runs|incomplete"):
        read_halving(text)


def test_halving_reference_that_failed_fails():
    with pytest.raises(search.SearchError, match="did not pass"):
        read_halving(halving().replace("ref x 1", "ref x 0"))


def test_halving_record_out_of_order_fails():
    lines = halving().splitlines()
    with pytest.raises(search.SearchError, match="out of order"):
        read_halving("\n".join(lines[:1] + lines[2:3] + lines[1:2] + lines[3:]) + "\n")
    # a search before its own reference
    with pytest.raises(search.SearchError, match="out of order"):
        read_halving("\n".join(lines[1:2] + lines[:1] + lines[2:]) + "\n")


@pytest.mark.parametrize("steps,top,bound", [(4, False, 5), (0, False, 2), (0, True, 1), (1, True, 2)])
def test_halving_bound(steps, top, bound):
    assert search.most(steps, top_passed=top) == bound


def test_halving_never_runs_past_its_bound():
    for edge in np.linspace(-99.9, 100.0, 400):
        for top in (None, 100.0):
            ran = read_halving(halving(edge=edge, top=top), top=top)[2]
            assert ran <= search.most(4, top_passed=top is not None)


@pytest.mark.parametrize("edge,top,match", [(3.3e-12, False, None), (-9.5e-12, False, None), (9.5e-12, False, None),
                                            (-10.5e-12, False, "bottom passes"), (10.5e-12, False, "top fails"),
                                            (9.7e-12, True, None)])
def test_halving_control_lines_in_ngspice(tmp_path, edge, top, match):
    """halve() run by ngspice on a pass rule with no transient, then read back."""
    step = [f"let ok = s ge {edge:.9e}", "let tcq = 1e-10"]
    control = [*search.declare(search.KEPT),
               *search.reference("x", "10e-12", ["let ok = 1", "let tcq = 1e-10"]),
               *search.halve("x", ("-10e-12", "10e-12"), 5, step, top_passed=top)]
    deck = "* halving\nr1 1 0 1\nv1 1 0 1\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path, "halve")
    print("".join(line + "\n" for line in log.splitlines() if line.split(" ")[0] in search.RECORD), end="")
    if match:
        with pytest.raises(search.SearchError, match=match):
            read_halving(log, steps=5, width=20.0, top=10.0 if top else None)
        return
    value, width, ran = read_halving(log, steps=5, width=20.0, top=10.0 if top else None)
    assert width == pytest.approx(0.625, abs=0.01) and value - width < edge * 1e12 <= value + 0.01
    assert ran == 5 + ("end x" in log)


# constraint searches

def constraint(corner, check="setup", edge="rise", indices=None):
    """A constraint job on a stand-in bench, for its plan only."""
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30)
    return jobs.Constraint(bench, indices or grid.grid("uvera_scff_1", corner), "/tmp/unused", check, edge)


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_constraint_searches_end_finer_than_half_a_ps(corner, check):
    job = constraint(corner, check)
    for i, j, kind, steps, windows in job.searches():
        widths = [2 * half / 2 ** count / 1e-12 for (_name, count), (_centre, half) in zip(steps, windows)]
        print(f"{corner} {check} {i},{j} {kind}: halvings {[c for _n, c in steps]}, final widths {widths} ps")
        if kind == "full":
            # the first point keeps the width of the full search it replaces
            assert widths[-1] < 0.32
        else:
            assert widths[-1] <= jobs.RESOLUTION / 1e-12
        if kind == "seeded":
            assert widths[0] <= jobs.SEED_WIDTH / 1e-12
            # the fine window reaches twice the largest seed offset seen
            assert jobs.FINE_WINDOW / 2 / 1e-12 >= 2 * 4.0


@pytest.mark.parametrize("corner,check,bound", [(TT, "setup", 145), (SS, "setup", 158), (TT, "hold", 144),
                                               (SS, "hold", 157)])
def test_constraint_bound_is_a_reference_halvings_and_one_end_per_search(corner, check, bound):
    job = constraint(corner, check)
    count = sum(1 + sum(n + 1 for _name, n in steps) for *_ij, steps, _w in job.searches())
    print(f"{corner} {check}: at most {job.planned} transients")
    # and the first reference once more in the doubled frame
    assert job.planned == count + 1 == bound


def pulse(corner, level="high"):
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30)
    return jobs.PulseWidth(bench, grid.grid("uvera_scff_1", corner), "/tmp/unused", level)


def test_pulse_width_runs_its_reference_as_the_top():
    assert pulse(TT).planned == 1 + 3 * (1 + search.STEPS_FULL + 1)


def test_bilinear_window_holds_its_allowance_of_the_ramp_change():
    for corner in (TT, SS):
        g = grid.grid("uvera_scff_1", corner)
        for i, j, kind, _steps, windows in constraint(corner).searches():
            if kind != "bilinear":
                continue
            change = (jobs.ramp(g.clock_slews[i]) - jobs.ramp(g.clock_slews[i - 1])
                      + jobs.ramp(g.data_slews[j]) - jobs.ramp(g.data_slews[j - 1]))
            half = windows[0][1]
            assert 2.6 * 0.038 * change <= jobs.BEND * change <= half < 2 * jobs.BEND * change


def test_seed_windows_alike_whichever_way_the_grid_runs():
    g = grid.grid("uvera_scff_1", SS)
    turned = grid.Grid(g.slews, g.loads, g.clock_slews[::-1], g.data_slews[::-1])
    ahead = {(i, j): w for i, j, _k, _s, w in constraint(SS).searches()}
    back = {(i, j): w for i, j, _k, _s, w in constraint(SS, indices=turned).searches()}
    # the edges of a turned grid step the same ramps the other way
    assert back[0, 1][0][1] == pytest.approx(ahead[0, 2][0][1]) and back[1, 0][0][1] == pytest.approx(ahead[2, 0][0][1])
    assert back[1, 1][0][1] == pytest.approx(ahead[2, 2][0][1])


@pytest.mark.parametrize("slews,steps", [((0.01, 0.0101, 0.0102), 1), ((0.01, 0.5, 1.5), 10)])
def test_bilinear_search_halves_at_least_once(slews, steps):
    job = constraint(TT, indices=grid.Grid(grid.grid("uvera_scff_1", TT).slews, (0.0005,) * 7, slews, slews))
    found = {(i, j): s for i, j, _k, s, _w in job.searches()}
    assert found[1, 1] == [("fine", steps)]


@pytest.mark.parametrize("ramp_s,least,step", [(16.7e-12, 50e-12, "5.000e-11"), (16.7e-12, 1e-12, "4.175e-12"),
                                               (1e-9, 50e-12, "5.000e-11"), (1e-9, 60e-12, "6.000e-11")])
def test_time_step_takes_the_larger_of_the_rule_and_the_least(ramp_s, least, step):
    assert constraint(TT).tran(1e-9, ramp_s, least).split()[1] == step


@pytest.mark.parametrize("bounded,planned,ran,fails", [(True, 10, 10, False), (True, 10, 9, False), (True, 10, 11, True),
                                                       (False, 10, 9, True), (False, 10, 11, True),
                                                       (False, 10, 10, False)])
def test_execute_holds_a_job_to_its_plan_or_bound(bounded, planned, ran, fails):
    class Fake:
        name = "fake"
        bench = SimpleNamespace(cell="c", corner=TT)

        def __init__(self):
            self.bounded, self.planned, self.transients = bounded, planned, 0

        def run(self):
            self.transients = ran
            return "done"

        def fail(self, message):
            return CharError("c", TT, "fake", message)
    if fails:
        with pytest.raises(CharError, match=f"ran {ran} transients, planned {'at most ' * bounded}{planned}"):
            characterise.execute(Fake())
    else:
        assert characterise.execute(Fake())[:2] == ("done", ran)


@pytest.mark.parametrize("rows,fails", [(5, False), (4, True), (6, True)])
def test_a_transient_missing_from_the_records_fails(rows, fails):
    job = constraint(TT)
    job.transients = 5
    log = "No. of Data Rows : 1309\n" * rows
    if fails:
        with pytest.raises(CharError, match=f"ngspice ran {rows} transients, the search records hold 5"):
            job.check_runs(log)
    else:
        job.check_runs(log)


def committed(corner, cell, pin, kind, table):
    """One constraint table of the committed library, in ns."""
    lib = parse((ROOT / f"views/lib/uvera__{corner}.lib").read_text().split("\n", 1)[1])
    timing = [t for t in lib.one("cell", cell).one("pin", pin).find("timing") if t.attrs["timing_type"] == kind]
    return timing[0].one(table).numbers("values")


def test_constraint_search_agrees_with_the_committed_library(tmp_path, extracted):
    """setup_rise of uvera_scff_1 at tt: point (0,0) runs the full search's
    transients again, and every other point lies within the committed width
    (11 halvings of its seeded window) below and 0.5 ps above it."""
    bench = Bench("uvera_scff_1", extracted / "uvera_scff_1.spice", TT)
    g = grid.grid("uvera_scff_1", TT)
    job = jobs.Constraint(bench, g, tmp_path, "setup", "rise")
    found = np.array(characterise.execute(job)[0]["values"]).ravel()
    before = np.array(committed(TT, "uvera_scff_1", "D", "setup_rising", "rise_constraint"))
    print(f"{job.transients} transients of at most {job.planned}")
    for k, (new, old) in enumerate(zip(found, before)):
        i, j = divmod(k, 3)
        pi, pj = (i, j - 1) if j else (i - 1, j)
        half = abs(jobs.ramp(g.clock_slews[i]) - jobs.ramp(g.clock_slews[pi])) \
            + abs(jobs.ramp(g.data_slews[j]) - jobs.ramp(g.data_slews[pj])) + jobs.PACE["tt"][2] / 2
        width = 2 * half / 2 ** 11 / 1e-9
        print(f"{i},{j}: {new:.5f} ns, committed {old:.5f} ns, {(new - old) * 1e3:+.2f} ps")
        if k == 0:
            assert new == pytest.approx(old, abs=1e-5)
        else:
            assert -width - 1e-5 < new - old < 0.5e-3 + 1e-5
    assert job.transients <= job.planned


def test_pulse_width_search_repeats_the_committed_values(tmp_path, extracted):
    bench = Bench("uvera_scff_1", extracted / "uvera_scff_1.spice", TT)
    job = jobs.PulseWidth(bench, grid.grid("uvera_scff_1", TT), tmp_path, "high")
    found = characterise.execute(job)[0]["values"]
    before = committed(TT, "uvera_scff_1", "CLK", "min_pulse_width", "rise_constraint")
    print(f"{job.transients} transients of at most {job.planned}: {found} ns, committed {before} ns")
    assert found == pytest.approx(before, abs=1e-5) and job.transients <= job.planned


# Liberty reading and grids

def test_liberty_reader_reads_groups_and_tables():
    lib = parse('library ("l") { time_unit : "1ns"; cell ("c") { area : 2.5; pin ("A") { '
                'cell_rise ("t") { index_1("1, 2"); values("3, 4", \\\n "5, 6"); } } } }')
    table = lib.one("cell", "c").one("pin", "A").one("cell_rise")
    assert lib.attrs["time_unit"] == "1ns" and table.numbers("values") == [3, 4, 5, 6]


@pytest.mark.parametrize("text", ['library ("l") { area : ; }', 'library ("l") { a : 1; ', 'library ("l") { x y; }',
                                  'library ("l") { values("1, x"); }'])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        lib = parse(text)
        lib.numbers("values")


def test_grid_comes_from_the_kit_cell_of_the_same_corner():
    tt, ss = grid.grid("uvera_scff_1", TT), grid.grid("uvera_scff_1", SS)
    assert tt.slews[0] == 0.01 and tt.slews[-1] == 1.5 and tt.loads[-1] == pytest.approx(0.162058)
    assert ss.slews[-1] == 5.0 and ss.clock_slews == (0.01, 2.5, 5.0)
    assert grid.grid("uvera_xor2_1", TT).loads[-1] == pytest.approx(0.0769143)


def test_grid_of_a_missing_corner_fails(monkeypatch):
    with pytest.raises(ngspice.SimError, match="unknown corner"):
        grid.grid("uvera_xor2_1", "nokit_025C_1v80")
    grid.grid.cache_clear()
    monkeypatch.setattr(grid, "KIT_LIB", "sky130A/nokit/{corner}.lib")
    with pytest.raises(LibertyError, match="no Liberty"):
        grid.grid("uvera_xor2_1", TT)
    grid.grid.cache_clear()


# plans and budgets

def test_transient_count_is_bounded(extracted):
    bounds = {"uvera_xor2_1": 220, "uvera_dqcmp_1": 220, "uvera_scff_1": 800}
    for corner in (TT, SS):
        for name, bound in bounds.items():
            todo = characterise.plan(CELLS[name](), corner, extracted / f"{name}.spice", "/tmp/unused")
            count = sum(j.planned for j in todo)
            print(f"{name} {corner}: {count} transients in {len(todo)} jobs")
            assert 0 < count <= bound


# failures stop the run and leave no Liberty

def run_main(tmp_path, extracted, names, corners, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    for corner in ngspice.CORNERS:
        (out / f"uvera__{corner}.lib").write_text("stale\n")
    code = characterise.main(names, corners, out=out, root=tmp_path / "char", extracted=extracted)
    return code, capsys.readouterr().err, out


def test_garbled_netlist_stops_with_no_liberty(tmp_path, extracted, capsys):
    bad = tmp_path / "ext"
    shutil.copytree(extracted, bad)
    text = (bad / "uvera_xor2_1.spice").read_text()
    (bad / "uvera_xor2_1.spice").write_text(text.replace(".subckt uvera_xor2_1", ".subckt uvera_xor2_1 w=1"))
    code, err, out = run_main(tmp_path, bad, ["uvera_xor2_1"], [TT], capsys)
    assert code == 1 and "uvera_xor2_1 at tt_025C_1v80, job plan" in err and "garbled" in err
    assert not (out / f"uvera__{TT}.lib").exists()


def test_missing_netlist_stops_with_no_liberty(tmp_path, extracted, capsys):
    code, err, out = run_main(tmp_path, tmp_path / "none", ["uvera_dqcmp_1"], [SS], capsys)
    assert code == 1 and "uvera_dqcmp_1 at ss_100C_1v60, job plan" in err and "netlist missing" in err
    assert not (out / f"uvera__{SS}.lib").exists()


def test_missing_corner_stops_with_no_liberty(tmp_path, extracted, capsys):
    code, err, out = run_main(tmp_path, extracted, ["uvera_xor2_1"], ["nokit_025C_1v80"], capsys)
    assert code == 1 and "nokit_025C_1v80" in err


def test_simulation_error_in_a_worker_names_the_job(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    bad = tmp_path / "bad.spice"
    bad.write_text((extracted / "uvera_xor2_1.spice").read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    bench.netlist = bad
    job = jobs.Leakage(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]())
    with pytest.raises(CharError) as e:
        characterise.run_jobs([job], 1, log=lambda *a: None)
    assert "uvera_xor2_1 at tt_025C_1v80, job leakage" in str(e.value) and "ngspice failed" in str(e.value)


def test_failed_measure_names_the_job(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    job = jobs.Capacitance(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]())
    body = [bench.instance(), *bench.supplies(), "va a 0 dc 0", "vb b 0 dc 0"]
    with pytest.raises(CharError, match="job capacitance: .*measure"):
        job.simulate(body, ["tran 1e-11 1e-9", "meas tran q when v(x)=5 rise=1"])


# hand checks of the figures signoff compares only within a factor of 1.35

def test_pin_capacitance_equals_gate_and_wire_capacitance(tmp_path, extracted):
    """Charge over swing of A against the devices' gate capacitance at both
    levels of A (an operating point) plus A's wire capacitance in the netlist."""
    netlist = extracted / "uvera_xor2_1.spice"
    bench = Bench("uvera_xor2_1", netlist, TT)
    caps = jobs.Capacitance(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]()).run()
    text = netlist.read_text()
    gates = [(f[0].lower(), f[5]) for f in map(str.split, text.splitlines()) if f and f[0][0] == "X" and f[2] == "A"]
    wire = sum(float(f[3]) for f in map(str.split, text.splitlines()) if f and f[0].startswith("Cw") and "A" in f[1:3])
    control = []
    for level in (0, bench.vdd):
        control += [f"alter va dc = {level}", "op"]
        control += [f"print @m.xdut.{x}.m{model}[{p}]" for x, model in gates for p in ("cgg", "cgso", "cgdo")]
    log = ngspice.run(bench.deck("gate capacitance", [bench.instance(), *bench.supplies(), "va a 0 dc 0",
                                                      "vb b 0 dc 0"], control), tmp_path / "op", "op")
    values = [float(v) for v in re.findall(r"^@m\S+ = (\S+)", log, re.M)]
    assert len(values) == 2 * 3 * len(gates) == 24
    hand = (sum(values) / 2 + wire) / 1e-12
    measured = caps["A"]["states"]["B0"]
    print(f"A: charge over swing {measured[0]:.5f}/{measured[1]:.5f} pF, gate + wire {hand:.5f} pF")
    # the switching drains add Miller charge, so the measure sits a little above
    for value in measured:
        assert hand < value < 1.15 * hand


def test_internal_energy_equals_an_integration_of_the_same_transient(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    g = grid.grid("uvera_xor2_1", TT)
    job = jobs.CombinationalArc(bench, g, tmp_path, "A", "X", "positive_unate", [{"B": 0}])
    lines, window = job.point("h", g.slews[2], g.loads[3])
    t1 = 0.1e-9
    wave = ["set wr_singlescale", "set wr_vecnames", "wrdata supply.txt i(vvpwr) i(vvpb)"]
    log = job.simulate(job.body(), ["alter vb dc = 0"] + lines[:-1] + wave + lines[-1:])
    v = ngspice.measures(log, ["e1_h_p", "e1_h_b", "e2_h_p", "e2_h_b"])
    w = ngspice.read_wrdata(job.folder / "supply.txt", ["i(vvpwr)", "i(vvpb)"])
    for name, (a, b) in (("e1_h", (t1, t1 + window)), ("e2_h", (t1 + window, t1 + 2 * window))):
        keep = (w["time"] >= a) & (w["time"] <= b)
        current = w["i(vvpwr)"] + w["i(vvpb)"]
        hand = -bench.vdd * np.trapezoid(current[keep], w["time"][keep])
        measured = bench.joules(v, name)
        print(f"{name}: meas integ {measured:.4e} J, numpy {hand:.4e} J")
        assert measured == pytest.approx(hand, rel=0.01)


def test_leakage_equals_a_plain_operating_point(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    found = jobs.Leakage(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]()).run()
    for state, watts in zip(found["states"], found["watts"]):
        body = [bench.instance(), *bench.supplies()] + [f"v{p.lower()} {p.lower()} 0 dc {lvl * bench.vdd:g}"
                                                        for p, lvl in state.items()]
        log = ngspice.run(bench.deck("leakage", body, ["op", "let lk = i(vvpwr) + i(vvpb)", "print lk"]),
                          tmp_path / "one", "op")
        current = ngspice.measures(log, ["lk"])["lk"]
        print(state, watts, -bench.vdd * current)
        assert watts == pytest.approx(-bench.vdd * current, rel=0.01)


# the written library

def figures(cell):
    slews, loads = [0.01 * k for k in range(1, 8)], [0.001 * k for k in range(1, 8)]
    table = [[i + j / 10 for j in range(7)] for i in range(7)]
    return {"slews": slews, "loads": loads, "clock_slews": [0.01, 0.5, 1.5], "data_slews": [0.01, 0.5, 1.5],
            "leakage": {"states": [{"A": 0, "B": 0}, {"A": 1, "B": 1}], "watts": [1e-11, 3e-11]},
            "capacitance": {"A": {"rise": 0.004, "fall": 0.002}, "B": {"rise": 0.003, "fall": 0.003}},
            "arcs": [{"pin": p, "out": "X", "sense": s, "type": "combinational", "cell_rise": table,
                      "cell_fall": table, "rise_transition": table, "fall_transition": table}
                     for p in "AB" for s in ("positive_unate", "negative_unate")],
            "output_energy": [{"pin": p, "out": "X", "rise": table, "fall": table} for p in "AB"]}


def test_library_round_trip():
    cell = CELLS["uvera_xor2_1"]()
    text = liberty.library(TT, [(cell, figures(cell))])
    assert text.splitlines()[0].startswith("/* generated by uvera.char.liberty")
    lib = parse(text[text.index("library"):])
    got = lib.one("cell", "uvera_xor2_1")
    assert float(got.attrs["cell_leakage_power"]) == pytest.approx(0.02)
    assert [g.attrs["when"] for g in got.find("leakage_power")] == ["!A&!B", "A&B"]
    assert float(got.one("pin", "A").attrs["capacitance"]) == pytest.approx(0.003)
    rise = got.one("pin", "X").find("timing")[0].one("cell_rise").numbers("values")
    assert rise[8] == pytest.approx(1.1) and len(rise) == 49
    assert lib.attrs["slew_lower_threshold_pct_rise"] == "20" and lib.attrs["input_threshold_pct_fall"] == "50"


def flop_figures():
    table = [[i + j / 10 for j in range(7)] for i in range(7)]
    constraint = [[0.1, 0.2, 0.3]] * 3
    energy = lambda when, value: {"when": when, "rise": [value] * 7, "fall": [value + 1] * 7}
    return {**figures(None), "capacitance": {p: {"rise": 0.003, "fall": 0.003} for p in ("CLK", "D")},
            "leakage": {"states": [{"CLK": 0, "D": 0}], "watts": [1e-11]},
            "arcs": [{"pin": "CLK", "out": "Q", "sense": "non_unate", "type": "rising_edge", "cell_rise": table,
                      "cell_fall": table, "rise_transition": table, "fall_transition": table}],
            "output_energy": [{"pin": "CLK", "out": "Q", "rise": table, "fall": table}],
            "input_energy": {"CLK": [energy(None, 1.0)], "D": [energy("!CLK", 2.0), energy("CLK", 5.0)]},
            "constraints": {c: {e: constraint for e in ("rise", "fall")} for c in ("setup", "hold")},
            "pulse": {"high": [0.2] * 3, "low": [0.3] * 3}}


@pytest.mark.parametrize("low,high", [(2.0, 5.0), (5.0, 2.0)])
def test_assemble_puts_each_d_phase_under_its_clock_state(low, high):
    cell, pj = CELLS["uvera_scff_1"](), 1e-12
    grid7 = [[1e-9] * 7 for _ in range(7)]
    cq = {**{k: grid7 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
          "energy_rise": [[0.0] * 7] * 7, "energy_fall": [[0.0] * 7] * 7,
          "window_s": {f"{i}_{j}": 0.0 for i in range(7) for j in range(7)}}
    zero = [0.0] * 7
    jobs_done = {"leakage": {"states": [{"CLK": 0, "D": 0}], "watts": [0.0]},
                 "capacitance": {p: {"rise": 0.003, "fall": 0.003} for p in ("CLK", "D")}, "clk_to_q": cq,
                 "energy_CLK": {"energy_rise": zero, "energy_fall": zero, "after_rise": zero, "after_fall": zero,
                                "window_s": zero},
                 "energy_D": {"low_rise": [low * pj] * 7, "low_fall": [low * pj] * 7, "high_rise": [high * pj] * 7,
                              "high_fall": [high * pj] * 7, "window_s": zero},
                 **{f"{c}_{e}": {"values": [[0.1] * 3] * 3} for c in ("setup", "hold") for e in ("rise", "fall")},
                 **{f"pulse_{level}": {"values": [0.2] * 3} for level in ("high", "low")}}
    results = {(cell.name, TT, name): (value, 1, 0.0) for name, value in jobs_done.items()}
    found = characterise.assemble(cell, TT, results)["input_energy"]["D"]
    assert [(g["when"], g["rise"][0], g["fall"][0]) for g in found] == [("!CLK", low, low), ("CLK", high, high)]


def test_library_writes_an_input_energy_group_for_each_clock_state():
    cell = CELLS["uvera_scff_1"]()
    lib = parse(liberty.library(TT, [(cell, flop_figures())]).split("\n", 1)[1])
    got = lib.one("cell", "uvera_scff_1")
    clk, d = (got.one("pin", p).find("internal_power") for p in ("CLK", "D"))
    assert [g.attrs.get("when") for g in clk] == [None]
    assert [(g.attrs.get("when"), g.one("rise_power").numbers("values")[0], g.one("fall_power").numbers("values")[0])
            for g in d] == [("!CLK", 2.0, 3.0), ("CLK", 5.0, 6.0)]


@pytest.mark.parametrize("corner", [TT, SS])
def test_committed_library_holds_every_drawn_cell(corner):
    lib = parse((ROOT / f"views/lib/uvera__{corner}.lib").read_text().split("\n", 1)[1])
    assert sorted(c.name for c in lib.find("cell")) == sorted(CELLS)
    dq = lib.one("cell", "uvera_dqcmp_1")
    q, d = (float(dq.one("pin", p).attrs["capacitance"]) for p in ("Q", "D"))
    print(f"{corner}: dqcmp_1 Q {q * 1e3:.3f} fF, D {d * 1e3:.3f} fF")
    assert q < d


def spec_lib(setup_rise, setup_fall):
    table = '("del_1_7_7") { index_1("0.01, 0.02"); index_2("0.001, 0.0024, 0.004"); values("1, 2, 3", "4, 5, 6"); }'
    return parse(f'library ("l") {{ cell ("uvera_scff_1") {{ pin ("D") {{ timing () {{ related_pin : "CLK"; '
                 f'timing_type : "setup_rising"; rise_constraint ("v") {{ values("{setup_rise}, 9"); }} '
                 f'fall_constraint ("v") {{ values("{setup_fall}, 9"); }} }} }} pin ("Q") {{ timing () {{ '
                 f'related_pin : "CLK"; timing_type : "rising_edge"; cell_rise {table} cell_fall {table} }} }} }} }}')


@pytest.mark.parametrize("rise,fall", [(0.3, 0.2), (0.2, 0.3)])
def test_specify_takes_the_worse_setup_and_the_named_load(rise, fall):
    delays, note = specify.delays(CELLS["uvera_scff_1"](), spec_lib(rise, fall))
    assert delays[("CLK", "D", "setup_rising")] == 0.3
    assert delays[("CLK", "Q", "rising_edge")] == (2.0, 2.0)
    assert "load 0.0024 pF" in note and "slew 0.01 ns" in note


def only_job(monkeypatch, name, netlist=None):
    """Cut the plan down to one job, on another netlist if given."""
    real = characterise.plan

    def plan(cell, corner, path, root):
        job = [j for j in real(cell, corner, path, root) if j.name == name][0]
        if netlist is not None:
            job.bench.netlist = netlist
        return [job]
    monkeypatch.setattr(characterise, "plan", plan)


def test_failed_measure_stops_with_no_liberty(tmp_path, extracted, capsys, monkeypatch):
    only_job(monkeypatch, "arc_A_positive")
    # windows too short for X to cross its thresholds
    monkeypatch.setattr(jobs, "PACE", {"tt": (1e-12, 0.0, 1e-12), "ss": (1e-12, 0.0, 1e-12)})
    code, err, out = run_main(tmp_path, extracted, ["uvera_xor2_1"], [TT], capsys)
    assert code == 1 and "uvera_xor2_1 at tt_025C_1v80, job arc_A_positive" in err and "measure" in err
    assert not (out / f"uvera__{TT}.lib").exists()


def test_simulation_error_stops_with_no_liberty(tmp_path, extracted, capsys, monkeypatch):
    bad = tmp_path / "bad.spice"
    bad.write_text((extracted / "uvera_dqcmp_1.spice").read_text().replace("pfet_01v8_hvt", "nokit_pfet"))
    only_job(monkeypatch, "capacitance", bad)
    code, err, out = run_main(tmp_path, extracted, ["uvera_dqcmp_1"], [SS], capsys)
    assert code == 1 and "uvera_dqcmp_1 at ss_100C_1v60, job capacitance" in err and "ngspice failed" in err
    assert not (out / f"uvera__{SS}.lib").exists()


# CLK->Q stimulus

class Stop(Exception):
    pass


def clock_to_q_controls(corner):
    """The control lines a CLK->Q job would hand ngspice, on a stand-in bench;
    the first point in the doubled frame comes first."""
    process, _temp, vdd = ngspice.corner(corner)
    bench = SimpleNamespace(cell="uvera_scff_1", corner=corner, process=process, vdd=vdd, devices=30,
                            instance=lambda: "xdut", supplies=lambda: [], energy=lambda tag, a, b: [])
    job = jobs.ClockToQ(bench, grid.grid("uvera_scff_1", corner), "/tmp/unused")
    seen = {}

    def simulate(body, control, *args, **kwargs):
        seen["control"] = control
        raise Stop()

    job.simulate = simulate
    with pytest.raises(Stop):
        job.run()
    return job, seen["control"]


def pwl_times(line):
    """The times of a PWL alter line, every other number of its vector."""
    numbers = [float(x) for x in line.split("[")[-1].strip(" ]").split()]
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("corner", [TT, SS])
def test_d_settles_a_search_reach_before_each_capture(corner):
    job, control = clock_to_q_controls(corner)
    g = job.grid
    clocks = [line for line in control if line.startswith("alter @vclk[pwl]")]
    datas = [line for line in control if line.startswith("alter @vd[pwl]")]
    assert len(clocks) == len(datas) == 1 + len(g.slews) * len(g.loads)
    reach = jobs.ramp(g.data_slews[0]) + job.pace[2] + job.long
    worst = None
    for clk, d in zip(clocks, datas):
        ct, cv = pwl_times(clk)
        dt, dv = pwl_times(d)
        # rising edges of CLK at their 50% points, D's changes at theirs
        rises = [(ct[k] + ct[k + 1]) / 2 for k in range(len(ct) - 1) if cv[k] < cv[k + 1]]
        changes = [(dt[k] + dt[k + 1]) / 2 for k in range(len(dt) - 1) if dv[k] != dv[k + 1]]
        for capture, change in zip(rises[1:], changes):
            lead = capture - change
            worst = lead if worst is None else min(worst, lead)
    print(f"{corner}: D leads each capture by at least {worst * 1e9:.3f} ns, the reach is {reach * 1e9:.3f} ns")
    assert worst >= reach


# frames

@pytest.mark.parametrize("long,double,ok", [((100.0, 200.0), (100.99, 200.0), True), ((100.99, 200.0), (100.0, 200.0), True),
                                            ((100.0, 200.0), (101.1, 200.0), False), ((101.1, 200.0), (100.0, 200.0), False),
                                            ((10.0,), (10.99,), True), ((10.99,), (10.0,), True),
                                            ((10.0,), (11.01,), False), ((11.01,), (10.0,), False)])
def test_a_doubled_frame_may_move_a_delay_one_percent_or_one_ps(long, double, ok):
    job = constraint(TT)
    long, double = [v * 1e-12 for v in long], [v * 1e-12 for v in double]
    assert jobs.steady(long, double) == ok
    if ok:
        job.check_frame(long, double)
    else:
        with pytest.raises(CharError, match="LONG is too short for the cell"):
            job.check_frame(long, double)


@pytest.mark.parametrize("long,double", [((1e-10,), (1e-10, 2e-10)), ((), ())])
def test_delays_that_do_not_pair_fail(long, double):
    with pytest.raises(ValueError, match="do not pair"):
        jobs.steady(long, double)


@pytest.mark.parametrize("width,steps", [(1.0, 14), (1.01, 15), (2.0, 15), (2.01, 16), (4.0, 16)])
def test_a_widened_window_takes_a_halving_for_each_doubling(width, steps):
    assert jobs.stretched_steps(width * 1e-9, 1e-9) == steps


def test_frame_record_reads_every_delay():
    assert search.read_frame("frame t_double 9.0 9.5\nframe t 131.456 494.675\n", "t") == (131.456, 494.675)
    assert search.read_frame("frame t 131.456\n", "t") == (131.456,)


@pytest.mark.parametrize("log,match", [("", "0 frame records"), ("frame t 1.0 2.0\nframe t 1.0 2.0\n", "2 frame records"),
                                       ("frame t\n", "garbled"), ("frame t 1.0 x\n", "garbled"),
                                       ("frame t 1.0 -2.0\n", "garbled")])
def test_missing_or_garbled_frame_record_fails(log, match):
    with pytest.raises(search.SearchError, match=match):
        search.read_frame(log, "t")


def test_frame_record_lines_in_ngspice(tmp_path):
    control = [*search.declare(search.KEPT), "let d1 = 1.3145e-10", "let d2 = 4.9468e-10",
               *search.frame_record("x", ["d1", "d2"])]
    deck = "* frame\nr1 1 0 1\nv1 1 0 1\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path, "frame")
    assert search.read_frame(log, "x") == pytest.approx((131.45, 494.68))


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_the_stretch_lengthens_the_low_phase_and_moves_only_setups_reference(corner, check):
    job = constraint(corner, check)
    short, longer = job.point(1, 2, 0.0), job.point(1, 2, job.long)
    # CLK rises, falls and rises again: the low phase lies between the second and third ramps
    lows = [times[5] - times[3] for times in (pwl_times(lines[0][0])[0] for lines in (short, longer))]
    assert lows[1] - lows[0] == pytest.approx(job.long)
    assert longer[2] - short[2] == pytest.approx(job.long if check == "setup" else 0.0)


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("level", ["high", "low"])
def test_pulses_store_each_value_after_a_held_and_after_a_fired_edge(corner, level):
    """D must not move inside a capture's hold window: a high pulse captures
    at its start, a low pulse at its end, at most top after its start. The
    measured pulses store 1 after a held edge, 0 and 1 after fired ones, and
    0 after a held one."""
    job = pulse(corner, level)
    r = jobs.ramp(job.grid.clock_slews[0])
    span = r + job.settle(r, job.grid.loads[0]) + jobs.ramp(job.grid.data_slews[0])
    for stretch in (0.0, job.long):
        pulses, d, stop = job.plan(0, stretch)
        level_at = lambda t: [lvl for at, lvl in [(0, 0)] + d if at <= t][-1]
        top = job.top(0, stretch)
        # a low pulse follows a first CLK rise that stores 0
        q, fired, histories = (0 if level == "low" else None), None, []
        for start, measured, value in pulses:
            capture = start + (top + r if level == "low" else 0.0)
            later = [at for at, _lvl in d if at > capture]
            assert level_at(start) == value and (not later or later[0] - capture >= span - 1e-13)
            if measured:
                histories.append((value, "fired" if fired else "held"))
            q, fired = value, q != value
        print(f"{corner} {level} stretch {stretch * 1e9:g} ns: {len(pulses)} pulses, {stop * 1e9:.1f} ns")
        assert histories == [(1, "held"), (0, "fired"), (1, "fired"), (0, "held")]
        # D settles a span and the stretch before each pulse
        assert all(min(start - at for at, _lvl in d if at < start) >= span + stretch - 1e-13
                   for start, _m, _v in pulses if any(at < start for at, _lvl in d))
    lines = job.step(0, job.long)
    assert sum(line.startswith("meas tran mt") for line in lines) == len(jobs.pulse_delays()) == 4


@pytest.mark.parametrize("kind", ["setup", "pulse"])
def test_the_first_reference_runs_in_the_doubled_frame_before_its_own(kind):
    job = constraint(TT) if kind == "setup" else pulse(TT, "low")
    seen = {}

    def simulate(body, control, *args, **kwargs):
        seen["control"] = control
        raise Stop()

    job.bench.instance, job.bench.supplies = (lambda: "xdut"), (lambda: [])
    job.simulate = simulate
    with pytest.raises(Stop):
        job.run()
    refs = [line for line in seen["control"] if line.startswith("* reference")]
    first = f"{job.name}_0_0" if kind == "setup" else f"{job.name}_0"
    assert refs[:2] == [f"* reference {first}_double", f"* reference {first}"]
    tops = [float(line.split("=")[1]) for line in seen["control"] if line.startswith("let s = ") and "e-" in line][:2]
    # both a setup reference and a pulse reference grow by the extra stretch
    assert tops[0] - tops[1] == pytest.approx(job.long)
