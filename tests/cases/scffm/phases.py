"""D moving inside one clock phase"""
from dataclasses import dataclass

import numpy as np

from uvera.studies.bench import probe, pwl
from uvera.studies.function import PERIOD, SLEW, clock_events

# a node may sit this share of vdd off the rail it should be at
BAND = 0.10
# D moves at these shares of the high phase, in both directions
HIGH_SHARES = (0.1, 0.5, 0.9)
# pulses on D inside one low phase, as shares of the period: a whole write, then a short one
PULSES = (0.1, 0.05)
# the first change of each pulse, as a share of the period after the rising edge
PULSE_AT = 0.6
# a node that a clock edge moves is judged from this share of the period after that edge
SETTLE = 0.25
# the master after a pulse is judged over this last share of the period before the next edge
LAST = 0.1


@dataclass
class Check:
    case: str
    node: str
    level: int
    start: float
    stop: float


def levels(stored, master, clk_high):
    """Rails of the inner nodes with Q = stored and the master at DI = master."""
    # G30 = MR AND QD, and MR is low exactly while CLK is high
    return {"DN": 1 - master, "DI": master, "QN": 1 - stored, "QD": stored, "Q": stored,
            "G30": 0 if clk_high else stored}


class Windows:
    """Checks of one schedule: a node that held its rail is judged from the
    window's start, a node that just moved from SETTLE after its move."""

    def __init__(self, period):
        self.period = period
        self.last = levels(0, 0, False)
        self.checks = []

    def add(self, case, rails, start, stop, moved, nodes=None):
        for node, level in rails.items():
            if nodes is not None and node not in nodes:
                continue
            begin = start if level == self.last[node] else max(start, moved + SETTLE * self.period)
            self.checks.append(Check(case, node, level, begin, stop))
            self.last[node] = level


def off_rail(t, v, check, vdd):
    """Largest share of vdd by which the node leaves its rail inside the window."""
    inside = (t >= check.start) & (t <= check.stop)
    values = np.concatenate(([np.interp(check.start, t, v)], v[inside], [np.interp(check.stop, t, v)]))
    # count only the way towards the other rail: CLK's edges kick nodes past their own rail through gate overlap
    off = values / vdd if check.level == 0 else 1 - values / vdd
    return float(max(off.max(), 0.0))


def judge(t, waves, checks, vdd):
    """(ok, (worst check, its share off the rail), failed checks)."""
    worst, failed = (None, -1.0), []
    for c in checks:
        off = off_rail(t, waves[c.node], c, vdd)
        if off > worst[1]:
            worst = (c, off)
        if off > BAND:
            failed.append((c, off))
    return not failed, worst, failed


class PhaseBench:
    """One transient with CLK and a D schedule; every inner node judged against its rail."""

    name = "phase"

    def __init__(self, bench, nodes):
        self.bench = bench
        self.nodes = [n for n in nodes if n != "Q"] + ["Q"]
        self.period = PERIOD[bench.corner]

    def start(self):
        """(edges, D events, windows) of the two settling cycles every schedule begins with."""
        return [self.period, 2 * self.period], [], Windows(self.period)

    def finish(self, edges, windows, stored):
        """One more edge takes the last D; (edges, checks, stop time)."""
        last = edges[-1] + self.period
        edges.append(last)
        windows.add("last", {"Q": stored}, last + 0.45 * self.period, last + 0.5 * self.period, last)
        return edges, windows.checks, last + self.period

    def run(self):
        b = self.bench
        edges, d, checks, stop = self.schedule()
        checks = [c for c in checks if c.node in self.nodes]
        sources = [f"vclk clk 0 {pwl(clock_events(edges, self.period), b.vdd, SLEW)}",
                   f"vd d 0 {pwl(d, b.vdd, SLEW)}"]
        w = b.transient(self.name, sources, stop, [probe(n) for n in self.nodes])
        return judge(w["time"], {n: w[probe(n)] for n in self.nodes}, checks, b.vdd)


class HighPhase(PhaseBench):
    """D moves at 10%, 50% and 90% of the high phase, rising and falling. The
    master and slave hold through the rest of the high phase, the slave and Q
    through the next low phase, where the master takes the new D."""

    name = "highphase"

    def __init__(self, bench, nodes, shares=HIGH_SHARES):
        super().__init__(bench, nodes)
        self.shares = shares

    def schedule(self):
        T = self.period
        high = T / 2 - SLEW
        edges, d, windows = self.start()
        stored = 0
        for share in self.shares:
            for _ in range(2):
                edge = edges[-1] + T
                edges.append(edge)
                new = 1 - stored
                case = f"{share:.0%}_{'rise' if new else 'fall'}"
                # D's ramp is centred on the share of the plateau after CLK's own ramp
                change = edge + SLEW + share * high
                d.append((change - SLEW / 2, new))
                fall = edge + T / 2
                windows.add(case, levels(stored, stored, True), change, fall, edge)
                windows.add(case, levels(stored, new, False), fall, edge + T, fall)
                stored = new
        edges, checks, stop = self.finish(edges, windows, stored)
        return edges, d, checks, stop


class LowPhase(PhaseBench):
    """A pulse on D inside one low phase, from each stored Q and each D: the
    master ends at the last D before the next edge, the slave, G30 and Q hold
    through the low phase, and the next edge takes the last D."""

    name = "lowphase"

    def __init__(self, bench, nodes, pulses=PULSES):
        super().__init__(bench, nodes)
        self.pulses = pulses

    def schedule(self):
        T = self.period
        edges, d, windows = self.start()
        stored, level = 0, 0
        for width in self.pulses:
            for target in (0, 1, 1, 0):
                edge = edges[-1] + T
                edges.append(edge)
                case = f"{width:g}T_q{stored}_d{target}"
                # D settles at its target after the edge, then pulses to the other value and back
                if target != level:
                    d.append((edge + 0.1 * T, target))
                first = edge + PULSE_AT * T
                back = first + width * T
                d += [(first, 1 - target), (back, target)]
                level = target
                fall = edge + T / 2
                rails = levels(stored, target, False)

                # the slave and Q hold through the whole low phase, G30 once MR has risen
                windows.add(case, rails, fall, edge + T, edge, nodes=("QN", "QD", "Q"))
                windows.last["G30"] = 0
                windows.add(case, rails, fall, edge + T, fall, nodes=("G30",))

                # the master ends at the last D
                windows.add(case, rails, edge + (1 - LAST) * T, edge + T, edge, nodes=("DN", "DI"))
                stored = target
        edges, checks, stop = self.finish(edges, windows, stored)
        return edges, d, checks, stop


def summary(result):
    """(ok, 'case:node:percent' of the worst check)."""
    ok, (check, off), failed = result
    return int(ok), f"{check.case}:{check.node}:{100 * off:.2f}"
