"""Retention bench: schedule, judge and a planted dynamic node"""
import numpy as np
import pytest

from uvera.studies import retention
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
