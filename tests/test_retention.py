"""Retention bench: schedule, judge and a planted dynamic node"""
import time

import numpy as np
import pytest

from uvera.cells import ddcg
from uvera.char import ngspice
from uvera.studies import function, retention
from uvera.studies.bench import FlopBench, probe, pwl, schematic_netlist, seconds
from uvera.studies.retention import DROOP_MAX_PCT, judge, schedule

VDD = 1.6
PERIOD = 8e-9


def held(sched, levels, t=None):
    """Ideal waveforms: each node sits at its level in every window, Q follows the checks."""
    if t is None:
        edges = sorted({0.0, sched.stop} | {w.start for w in sched.windows} | {w.stop for w in sched.windows}
                       | {c.when for c in sched.checks})
        t = np.array(sorted(set(edges) | {e + 1e-12 for e in edges}))
    waves = {}
    for node, level in levels.items():
        waves[node] = np.full(len(t), level * VDD)
    # Q holds the stored value through each state's windows and takes d after its edge
    q = np.zeros(len(t))
    for w in sched.windows:
        q[(t >= w.start) & (t <= w.stop)] = w.combo[2] * VDD
    for c in sched.checks:
        q[np.abs(t - c.when) < 2e-9] = c.level * VDD
    waves["Q"] = q
    return t, waves


def test_schedule_holds_every_stopped_state_for_the_full_time():
    sched = schedule(PERIOD)
    holds = [w for w in sched.windows if w.stop - w.start > 50e-6]
    assert sorted(w.combo for w in holds) == sorted(retention.combinations())
    assert len(retention.combinations()) == 8
    assert all(w.stop - w.start >= retention.HOLD - 6 * PERIOD for w in holds)
    # D equal to the stored Q is among them, with the clock stopped low and high
    assert {(c, d, q) for c, d, q in retention.combinations() if d == q} == {(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)}
    print(f"schedule: {len(sched.windows)} windows, {sched.stop * 1e6:.1f} us")


def test_each_state_has_its_two_q_checks():
    sched = schedule(PERIOD)
    kinds = {}
    for c in sched.checks:
        kinds.setdefault(c.combo, []).append(c.what)
    assert all(len(v) == 2 for v in kinds.values()) and len(kinds) == 8


def test_clean_waveforms_pass():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"DN": 1, "DI": 0})
    r = judge(t, waves, sched, VDD)
    assert r.droop_pct == pytest.approx(0, abs=1e-9) and r.q_ok == 1


@pytest.mark.parametrize("first", ["DN", "DI"])
def test_the_worst_node_is_picked_in_either_order(first):
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"DN": 1, "DI": 0})
    w = sched.windows[3]
    inside = (t > w.start) & (t < w.stop)
    other = "DI" if first == "DN" else "DN"
    waves[first] = waves[first].copy()
    waves[other] = waves[other].copy()
    big, small = 0.08 * VDD, 0.03 * VDD
    waves[first][inside] += -big if first == "DN" else big
    waves[other][inside] += -small if other == "DN" else small
    r = judge(t, waves, sched, VDD)
    assert r.droop_pct == pytest.approx(8.0, rel=1e-6)
    assert r.worst[1] == first and r.worst[0] == w.combo


@pytest.mark.parametrize("pct, over", [(DROOP_MAX_PCT - 0.1, False), (DROOP_MAX_PCT + 0.1, True)])
def test_a_droop_just_past_the_row(pct, over):
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"QN": 1})
    w = sched.windows[0]
    waves["QN"] = waves["QN"].copy()
    waves["QN"][(t > w.start) & (t <= w.stop)] -= pct / 100 * VDD
    r = judge(t, waves, sched, VDD)
    assert (r.droop_pct > DROOP_MAX_PCT) == over


def test_a_wrong_q_before_the_edge_fails_q_ok():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"QN": 1})
    c = sched.checks[0]
    waves["Q"] = waves["Q"].copy()
    waves["Q"][np.abs(t - c.when) < 2e-9] = (1 - c.level) * VDD
    assert judge(t, waves, sched, VDD).q_ok == 0


def test_garbled_or_missing_waveforms_fail():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"DN": 1})
    bad = dict(waves, DN=waves["DN"][:-1])
    with pytest.raises(ValueError, match="garbled"):
        judge(t, bad, sched, VDD)
    nan = dict(waves, DN=np.where(t > 1e-6, np.nan, waves["DN"]))
    with pytest.raises(ValueError, match="garbled"):
        judge(t, nan, sched, VDD)
    with pytest.raises(ValueError, match="no waveform of Q"):
        judge(t, {"DN": waves["DN"]}, sched, VDD)
    with pytest.raises(ValueError, match="span"):
        judge(t[: len(t) // 2], {k: v[: len(t) // 2] for k, v in waves.items()}, sched, VDD)


def test_report_names_every_state():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    t, waves = held(sched, {"DN": 1})
    lines = retention.report(judge(t, waves, sched, VDD))
    assert lines[0].startswith("droop_pct = ") and lines[1] == "q_ok = 1"
    assert len([line for line in lines if line.startswith("droop_clk")]) == 8


def rising_edges(sched):
    """An ideal rising-edge flop on the schedule's own events: (time, Q before, Q after)
    at each rising CLK edge; Q before the first edge is unknown (None)."""
    d_steps = sorted(sched.d)
    edges, level, q = [], 0, None
    for t, new in sorted(sched.clk):
        if new == 1 and level == 0:
            d = ([0] + [v for when, v in d_steps if when < t])[-1]
            edges.append((t, q, d))
            q = d
        level = new
    return edges


def storing_edge(edges, window):
    return [e for e in edges if e[0] < window.start][-1]


def clk_level(sched, when):
    return ([0] + [v for t, v in sorted(sched.clk) if t < when])[-1]


def test_default_visits_are_the_eight_states_unchanged():
    assert retention.visits() == [(combo, None) for combo in retention.combinations()]
    assert all(w.reach is None for w in schedule(PERIOD).windows)


def test_both_reaches_visit_every_state_and_each_clk_high_state_twice():
    plain = schedule(PERIOD)
    sched = schedule(PERIOD, both_reaches=True)
    holds = [w for w in sched.windows if w.stop - w.start > 50e-6]
    print(f"both reaches: {len(holds)} holds, {len(sched.windows)} windows, {sched.stop * 1e6:.1f} us "
          f"against {plain.stop * 1e6:.1f} us")
    assert {w.combo for w in holds} == set(retention.combinations())
    reached = sorted((w.combo, w.reach or "") for w in holds)
    want = sorted([(c, "") for c in retention.combinations() if c[0] == 0]
                  + [(c, r) for c in retention.combinations() if c[0] == 1 for r in retention.REACHES])
    assert reached == want and len(holds) == 12
    assert all(w.stop - w.start >= retention.HOLD - 6 * PERIOD for w in holds)
    # four more states held, and a set-up edge of 1.5 periods ahead of each CLK-high state
    extra = sched.stop - plain.stop
    assert extra == pytest.approx(4 * (plain.stop - PERIOD) / 8 + 8 * 1.5 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("both", [False, True])
def test_every_window_holds_its_clock_level_and_stored_q(both):
    sched = schedule(PERIOD, both_reaches=both)
    edges = rising_edges(sched)
    for w in sched.windows:
        clk, d, q = w.combo
        assert clk_level(sched, w.start) == clk and clk_level(sched, w.stop) == clk
        # the last window of a state ends where the next edge starts
        assert not [e for e in edges if w.start <= e[0] < w.stop]
        assert storing_edge(edges, w)[2] == q
    print(f"both reaches {both}: {len(sched.windows)} windows at their CLK level with Q stored")


def test_each_clk_high_window_follows_the_right_previous_q():
    sched = schedule(PERIOD, both_reaches=True)
    edges = rising_edges(sched)
    for w in sched.windows:
        clk, d, q = w.combo
        if clk == 0:
            assert w.reach is None
            continue
        when, before, after = storing_edge(edges, w)
        assert before is not None and after == q
        assert (before != q) == (w.reach == "fired"), (w, before)
        assert w.reach in retention.REACHES
    for (clk, d, q), reach in retention.visits(True):
        if clk:
            w = next(w for w in sched.windows if w.combo == (clk, d, q) and w.reach == reach)
            print(f"clk1 d{d} q{q} {reach}: Q before the storing edge {storing_edge(edges, w)[1]}")


@pytest.mark.parametrize("fired_pct, unfired_pct", [(7.0, 3.0), (3.0, 7.0)])
def test_the_worse_reach_is_picked_in_either_order(fired_pct, unfired_pct):
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6, both_reaches=True)
    t, waves = held(sched, {"EL": 0})
    waves["EL"] = waves["EL"].copy()
    for reach, pct in (("fired", fired_pct), ("unfired", unfired_pct)):
        w = next(w for w in sched.windows if w.combo == (1, 0, 1) and w.reach == reach)
        waves["EL"][(t > w.start) & (t < w.stop)] += pct / 100 * VDD
    r = judge(t, waves, sched, VDD)
    print(f"fired {fired_pct}%, unfired {unfired_pct}%: by reach {r.by_reach[((1, 0, 1), 'fired')]:.3f}, "
          f"{r.by_reach[((1, 0, 1), 'unfired')]:.3f}, worst {r.worst}")
    assert r.by_reach[((1, 0, 1), "fired")] == pytest.approx(fired_pct, rel=1e-6)
    assert r.by_reach[((1, 0, 1), "unfired")] == pytest.approx(unfired_pct, rel=1e-6)
    assert r.by_combo[(1, 0, 1)] == pytest.approx(7.0, rel=1e-6) and r.droop_pct == pytest.approx(7.0, rel=1e-6)
    worse = "fired" if fired_pct > unfired_pct else "unfired"
    assert r.worst[1] == "EL" and r.worst[2] in [w.start for w in sched.windows if w.reach == worse]
    assert r.by_reach[((1, 1, 0), "fired")] == pytest.approx(0, abs=1e-9)


def test_report_names_both_reaches_of_each_clk_high_state():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6, both_reaches=True)
    t, waves = held(sched, {"EL": 0})
    lines = retention.report(judge(t, waves, sched, VDD))
    names = [line.split(" = ")[0] for line in lines]
    print("\n".join(lines))
    assert lines[:2] == ["droop_pct = 0.0000", "q_ok = 1"]
    assert len([n for n in names if n.startswith("droop_clk")]) == 16
    assert {n for n in names if n.endswith(("_fired_pct", "_unfired_pct"))} == {
        f"droop_clk1_d{d}_q{q}_{r}_pct" for d in (0, 1) for q in (0, 1) for r in retention.REACHES}
    plain = schedule(PERIOD, hold=2e-6, toggle=1e-6)
    assert len(retention.report(judge(*held(plain, {"DN": 1}), plain, VDD))) == 10


def test_a_wrong_q_in_a_second_reach_fails_q_ok():
    sched = schedule(PERIOD, hold=2e-6, toggle=1e-6, both_reaches=True)
    t, waves = held(sched, {"EL": 0})
    c = next(c for c in sched.checks if c.reach == "unfired" and c.what.startswith("stored"))
    waves["Q"] = waves["Q"].copy()
    waves["Q"][np.abs(t - c.when) < 2e-9] = (1 - c.level) * VDD
    r = judge(t, waves, sched, VDD)
    print(f"failed: {r.failed}")
    assert r.q_ok == 0 and r.failed[0][0] is c


def pwl_times(text):
    return [float(x) for x in text[len("pwl("):-1].split()[::2]]


@pytest.mark.parametrize("off_ps, long", [(0.09, False), (0.11, True)])
def test_a_time_just_past_a_tenth_of_a_picosecond_gets_thirteen_digits(off_ps, long):
    t = 1.2e-4 + off_ps * 1e-12
    print(f"{t!r} -> {seconds(t)}")
    assert (len(seconds(t)) > len("1.200000e-04")) == long
    assert abs(float(seconds(t)) - t) <= 1e-13


def test_a_ramp_past_one_millisecond_keeps_its_slew():
    times = pwl_times(pwl([(1.185236e-3, 1), (1.190236e-3, 0)], VDD, 100e-12))
    ramps = [b - a for a, b in zip(times[1::2], times[2::2])]
    print(f"ramps past 1 ms: {[f'{r * 1e12:.3f} ps' for r in ramps]}")
    assert ramps == pytest.approx([100e-12, 100e-12], rel=1e-6)


@pytest.mark.parametrize("period", [4e-9, 8e-9])
def test_default_schedule_decks_keep_seven_digit_times(period):
    plain = schedule(period)
    both = schedule(period, both_reaches=True)
    texts = [pwl(plain.clk, VDD, 100e-12), pwl(plain.d, VDD, 100e-12)]
    short = all(len(x) == len("1.200000e-04") for text in texts for x in text[4:-1].split()[::2])
    longer = sum(len(x) > len("1.200000e-04") for x in pwl(both.d, VDD, 100e-12)[4:-1].split()[::2])
    print(f"period {period * 1e9:.0f} ns: default all seven digits {short}, both reaches {longer} longer times")
    assert short and plain.stop < 1e-3 and longer > 0


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_ddcg_schematic_holds_both_enables(corner, tmp_path):
    start = time.time()
    bench = FlopBench(ddcg.NAME, schematic_netlist(ddcg.NAME, ddcg.schematic()), corner, tmp_path)
    study = retention.Retention(bench, ddcg.STORAGE, both_reaches=True)
    r = study.run()
    print(f"{corner}: ddcg_1 schematic in {time.time() - start:.1f} s")
    for line in retention.report(r):
        print(f"{corner}: {line}")
    print(f"{corner}: worst {r.worst}, failed checks {r.failed}")

    # read GCK back: high through each fired state, low through each unfired one
    waves = ngspice.read_wrdata(tmp_path / "retention.txt", [probe(n) for n in study.nodes])
    t, gck, q = waves["time"], waves[probe("GCK")], waves[probe("Q")]
    period = function.PERIOD[corner]
    sched = schedule(period, both_reaches=True)
    edges = rising_edges(sched)
    wrong = []
    for combo, reach in retention.visits(True):
        if reach is None:
            continue
        windows = [w for w in sched.windows if w.combo == combo and w.reach == reach]
        edge, before, _ = storing_edge(edges, windows[0])
        span = (t >= edge + period / 4) & (t <= windows[-1].stop)
        seen = gck[span] / bench.vdd
        q_before = float(np.interp(edge, t, q)) / bench.vdd
        print(f"{corner}: clk1 d{combo[1]} q{combo[2]} {reach}: Q before the storing edge "
              f"{q_before:.3f} vdd (schedule {before}), GCK {seen.min():.4f}..{seen.max():.4f} vdd "
              f"through the hold and the D toggles")
        if reach == "fired" and seen.min() < 0.9 or reach == "unfired" and seen.max() > 0.1:
            wrong.append((combo, reach, "GCK", seen.min(), seen.max()))
        if abs(q_before - before) > 0.1:
            wrong.append((combo, reach, "Q before the storing edge", q_before))

        # check the unfired storing edge itself for a GCK pulse
        if reach == "unfired":
            pulse = gck[(t >= edge) & (t <= edge + period / 4)].max() / bench.vdd
            if pulse > 0.1:
                wrong.append((combo, reach, "GCK pulse", pulse))
    assert wrong == []
    assert r.q_ok == 1 and r.droop_pct < DROOP_MAX_PCT / 10
