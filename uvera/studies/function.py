"""Flip-flop function, quiet nodes and write contention"""
import random

import numpy as np

from uvera.studies.bench import crossings, level_at, probe, pwl

PERIOD = {"tt_025C_1v80": 4e-9, "ss_100C_1v60": 8e-9}
SLEW = 100e-12
SEED = 7


def clock_events(edges, period):
    """Rising edges at the given times, each high for half a period."""
    out = []
    for t in edges:
        out += [(t, 1), (t + period / 2, 0)]
    return out


class Function:
    """Random D, sampled 10% of a period after each rising edge; Q checked
    just before CLK falls and just before the next rising edge."""

    cycles = 64

    def __init__(self, bench):
        self.bench = bench
        self.period = PERIOD[bench.corner]

    def data(self):
        rng = random.Random(SEED)
        return [rng.randint(0, 1) for _ in range(self.cycles)]

    def waves(self, vectors):
        """(waves, edges, bits) of the random-D run, with the given vectors."""
        b, T = self.bench, self.period
        bits = self.data()
        edges = [T * (k + 1) for k in range(self.cycles)]
        # D for edge k is set 10% after edge k-1 (the first one before any edge)
        d_events = [(0.5 * T if k == 0 else edges[k - 1] + 0.1 * T, bit) for k, bit in enumerate(bits)]
        sources = [f"vclk clk 0 {pwl(clock_events(edges, T), b.vdd, SLEW)}",
                   f"vd d 0 {pwl(d_events, b.vdd, SLEW)}"]
        return b.transient("function", sources, edges[-1] + T, vectors), edges, bits

    def run(self):
        w, edges, bits = self.waves([probe("CLK"), probe("D"), probe("Q")])
        return self.judge(w["time"], w["v(q)"], edges, bits, self.bench.vdd, self.period)

    @staticmethod
    def judge(t, q, edges, bits, vdd, period):
        """Errors: (edge index, when, Q volts, expected level) where Q misses its rail by over 10%."""
        errors = []
        for k, (edge, bit) in enumerate(zip(edges, bits)):
            for when, at in (("before CLK falls", edge + 0.45 * period),
                             ("before the next edge", edge + 0.98 * period)):
                v = level_at(t, q, at)
                if abs(v - bit * vdd) > 0.1 * vdd:
                    errors.append((k, when, round(v, 3), bit))
        return errors


class Quiet:
    """D held at 0, then at 1, for 16 cycles each: no inner node crosses vdd/2
    after the capture."""

    cycles = 16

    def __init__(self, bench, nodes):
        self.bench = bench
        self.nodes = list(nodes)
        self.period = PERIOD[bench.corner]

    def run(self):
        b, T = self.bench, self.period
        edges = [T * (k + 1) for k in range(2 * self.cycles)]
        d_events = [(0.5 * T, 0), (edges[self.cycles - 1] + 0.1 * T, 1)]
        sources = [f"vclk clk 0 {pwl(clock_events(edges, T), b.vdd, SLEW)}",
                   f"vd d 0 {pwl(d_events, b.vdd, SLEW, start=1)}"]
        vectors = [probe(n) for n in self.nodes]
        w = b.transient("quiet", sources, edges[-1] + T, vectors)
        # judge from the second edge of each held segment, when the capture has settled
        windows = [(edges[1], edges[self.cycles - 1] + 0.1 * T),
                   (edges[self.cycles + 1], edges[-1] + T)]
        return self.judge(w["time"], {n: w[probe(n)] for n in self.nodes}, windows, b.vdd)

    @staticmethod
    def judge(t, waves, windows, vdd):
        """Node -> number of vdd/2 crossings inside the windows; only nodes that cross."""
        out = {}
        for node, v in waves.items():
            idx = crossings(v, vdd / 2)
            count = sum(1 for i in idx for lo, hi in windows if lo <= t[i] <= hi)
            if count:
                out[node] = count
        return out


def device_current(device):
    """ngspice vector of a schematic device's drain current in the DUT."""
    return f"@m.xdut.x{device.name.lower()}.m{device.model}[id]"


class Contention:
    """Crowbar charge of each storage node over a random write sequence, as a
    share of the charge moved on and off the node.

    Current into the node through pfets and out of it through nfets is taken
    from each device's drain current; the crowbar part at each instant is the
    smaller of the two. A node written against a keeper that is still on
    shows a share near or above 1; a CMOS gate's own crossover stays small."""

    cycles = 32

    def __init__(self, bench, devices, nodes):
        self.bench = bench
        self.devices = devices
        self.nodes = list(nodes)
        self.period = PERIOD[bench.corner]

    def run(self):
        b, T = self.bench, self.period
        rng = random.Random(SEED + 1)
        bits = [rng.randint(0, 1) for _ in range(self.cycles)]
        edges = [T * (k + 1) for k in range(self.cycles)]
        d_events = [(0.5 * T if k == 0 else edges[k - 1] + 0.1 * T, bit) for k, bit in enumerate(bits)]
        sources = [f"vclk clk 0 {pwl(clock_events(edges, T), b.vdd, SLEW)}",
                   f"vd d 0 {pwl(d_events, b.vdd, SLEW)}"]
        touching = [d for d in self.devices if any(x in self.nodes for x in (d.d, d.s))]
        vectors = [device_current(d) for d in touching]
        w = b.transient("contention", sources, edges[-1] + T, vectors)
        start = edges[1]
        keep = w["time"] >= start
        currents = {d.name: w[device_current(d)][keep] for d in touching}
        return self.judge(w["time"][keep], touching, currents, self.nodes)

    @staticmethod
    def judge(t, devices, currents, nodes):
        """Node -> (crowbar charge, moved charge, share)."""
        out = {}
        for node in nodes:
            up = np.zeros_like(t)
            down = np.zeros_like(t)
            for d in devices:
                if node not in (d.d, d.s):
                    continue
                # ngspice gives id > 0 for a conducting device of either kind, so a pfet's
                # id leaves its drain and an nfet's enters it
                sign = 1 if (d.kind == "pfet") == (d.d == node) else -1
                into = sign * currents[d.name]
                if d.kind == "pfet":
                    up += into
                else:
                    down -= into
            crowbar = np.trapezoid(np.clip(np.minimum(up, down), 0, None), t)
            moved = np.trapezoid(np.abs(up - down), t) / 2
            if moved <= 0:
                raise ValueError(f"node {node} moved no charge: no write reached it")
            out[node] = (crowbar, moved, crowbar / moved)
        return out
