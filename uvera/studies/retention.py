"""State retention with the clock stopped"""
from dataclasses import dataclass, field
from itertools import product

import numpy as np

from uvera.studies.bench import level_at, probe, pwl
from uvera.studies.function import PERIOD, SLEW

HOLD = 100e-6
TOGGLE = 5e-6
TOGGLES = 4
DROOP_MAX_PCT = 10
# how the storing edge of a CLK-high state finds the flop: Q other than the
# stored value (the edge fires) or equal to it (a data-gated clock stays low)
REACHES = ("fired", "unfired")


@dataclass
class Window:
    combo: tuple        # (clk, d, q)
    start: float
    stop: float
    reach: str = None   # one of REACHES where the storing edge is set up


@dataclass
class Check:
    combo: tuple
    when: float
    level: int
    what: str
    reach: str = None


@dataclass
class Schedule:
    clk: list = field(default_factory=list)     # (time, level) steps
    d: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    stop: float = 0.0


def combinations():
    """Every stopped state: CLK level, D, stored Q."""
    return list(product((0, 1), (0, 1), (0, 1)))


def visits(both_reaches=False):
    """Stopped states in the order held, each as (combo, reach); with
    both_reaches every CLK-high state is held once after each of REACHES."""
    if not both_reaches:
        return [(combo, None) for combo in combinations()]
    low = [(combo, None) for combo in combinations() if combo[0] == 0]
    return low + [(combo, reach) for reach in REACHES for combo in combinations() if combo[0] == 1]


def schedule(period, hold=HOLD, toggle=TOGGLE, toggles=TOGGLES, both_reaches=False):
    """Events, judged windows and Q checks of the whole sequence."""
    s = Schedule()
    settle = 5 * period
    t = period
    for combo, reach in visits(both_reaches):
        clk, d, q = combo

        # store the Q the storing edge finds: not q to fire it, q to leave it idle
        if reach is not None:
            s.d.append((t, 1 - q if reach == "fired" else q))
            s.clk.append((t + period / 2, 1))
            s.clk.append((t + period, 0))
            t += 1.5 * period

        # store q with one edge, then stop the clock at its level with D = d
        s.d.append((t, q))
        s.clk.append((t + period / 2, 1))
        if clk:
            start = t + 0.6 * period
        else:
            s.clk.append((t + period, 0))
            start = t + 1.1 * period
        s.d.append((start, d))
        s.windows.append(Window(combo, start + settle, start + hold, reach))

        # D toggles with the clock still stopped, back to d
        edge = start + hold
        level = d
        for k in range(toggles):
            level = 1 - level
            s.d.append((edge, level))
            s.windows.append(Window(combo, edge + settle, edge + toggle, reach))
            edge += toggle
        s.checks.append(Check(combo, edge - settle / 2, q, "stored Q before the next edge", reach))

        # the next rising edge takes d
        if clk:
            s.clk.append((edge, 0))
            edge += period / 2
        s.clk.append((edge, 1))
        s.clk.append((edge + period / 2, 0))
        s.checks.append(Check(combo, edge + 0.45 * period, d, "Q after the next edge", reach))
        t = edge + period
    s.stop = t
    return s


@dataclass
class Result:
    droop_pct: float
    q_ok: int
    worst: tuple          # (combo, node, start of window)
    by_combo: dict        # combo -> worst droop %
    failed: list          # checks that failed
    by_window: dict = field(default_factory=dict)   # (combo, window start, node) -> droop %
    by_reach: dict = field(default_factory=dict)    # (combo, reach) -> worst droop %, set-up states only


def judge(t, waves, sched, vdd, q_node="Q"):
    """Worst excursion of every node from the rail it sits at when each window
    opens, and the Q checks."""
    for node, v in waves.items():
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise ValueError(f"waveform of {node} is garbled")
    if q_node not in waves:
        raise ValueError(f"no waveform of {q_node}")
    if t[0] > 0 or t[-1] < sched.stop * 0.999:
        raise ValueError(f"waveforms span {t[0]}..{t[-1]} s, the schedule {sched.stop} s")
    worst = (-1.0, None)
    by_combo = {}
    by_window = {}
    by_reach = {}
    for w in sched.windows:
        inside = (t >= w.start) & (t <= w.stop)
        for node, v in waves.items():
            v0 = level_at(t, v, w.start)
            rail = vdd if v0 > vdd / 2 else 0.0
            seen = np.concatenate(([v0, level_at(t, v, w.stop)], v[inside]))
            pct = 100 * float(np.max(np.abs(seen - rail))) / vdd
            by_combo[w.combo] = max(by_combo.get(w.combo, 0.0), pct)
            if w.reach is not None:
                key = (w.combo, w.reach)
                by_reach[key] = max(by_reach.get(key, 0.0), pct)
            by_window[(w.combo, w.start, node)] = pct
            if pct > worst[0]:
                worst = (pct, (w.combo, node, w.start))
    failed = []
    for c in sched.checks:
        v = level_at(t, waves[q_node], c.when)
        if abs(v - c.level * vdd) > 0.1 * vdd:
            failed.append((c, round(v, 3)))
    return Result(worst[0], int(not failed), worst[1], by_combo, failed, by_window, by_reach)


class Retention:
    """The flop in every stopped state for 100 us, then D toggling."""

    def __init__(self, bench, nodes, hold=HOLD, both_reaches=False):
        self.bench = bench
        self.nodes = ["Q"] + [n for n in nodes if n != "Q"]
        self.hold = hold
        self.both_reaches = both_reaches

    def run(self):
        b = self.bench
        period = PERIOD[b.corner]
        sched = schedule(period, self.hold, both_reaches=self.both_reaches)
        sources = [f"vclk clk 0 {pwl(sched.clk, b.vdd, SLEW)}",
                   f"vd d 0 {pwl(sched.d, b.vdd, SLEW)}"]
        vectors = [probe(n) for n in self.nodes]
        w = b.transient("retention", sources, sched.stop, vectors, step=1e-9, tmax=50e-9)
        return judge(w["time"], {n: w[probe(n)] for n in self.nodes}, sched, b.vdd)


def report(result):
    """Figures as `name = number` lines."""
    lines = [f"droop_pct = {result.droop_pct:.4f}", f"q_ok = {result.q_ok}"]
    for (clk, d, q), pct in sorted(result.by_combo.items()):
        lines.append(f"droop_clk{clk}_d{d}_q{q}_pct = {pct:.4f}")
    for ((clk, d, q), reach), pct in sorted(result.by_reach.items()):
        lines.append(f"droop_clk{clk}_d{d}_q{q}_{reach}_pct = {pct:.4f}")
    return lines
