"""BTI stress of a flop's devices"""
from dataclasses import dataclass

import numpy as np

from uvera.char import ngspice
from uvera.studies import devmap
from uvera.studies.bench import probe, pwl
from uvera.studies.function import PERIOD, SLEW, Function, clock_events

SEED = 12
CYCLES = 200
WARMUP = 4
P_ONE = 0.5

# threshold by constant current
VTH_CURRENT = 100e-9
VTH_VDS = 0.05
VTH_STEP = 1e-3


@dataclass(frozen=True)
class Threshold:
    """A minimum device whose Vth0 is found by constant current; tag names its nodes and sweep file."""
    kind: str
    model: str
    w: float          # um
    l: float          # um
    tag: str
    figure: str

    @property
    def sign(self):
        """Polarity of the swept Vgs and of Vds: -1 for a pfet."""
        return -1 if self.kind == "pfet" else 1

    @property
    def sweep(self):
        """Its gate voltage and drain current."""
        return [f"v({self.tag}g)", f"i(v{self.tag}d)"]

    def lines(self):
        """The device, source and bulk at ground, drain 50 mV off in its polarity."""
        return [f"x{self.tag} {self.tag}d {self.tag}g 0 0 {self.model} w={self.w} l={self.l}",
                f"v{self.tag}d {self.tag}d 0 {self.sign * VTH_VDS}", f"v{self.tag}g {self.tag}g 0 0"]

    def control(self, name, vdd):
        return [f"save {' '.join(self.sweep)}",
                f"dc v{self.tag}g 0 {self.sign * vdd:g} {self.sign * VTH_STEP:g}",
                f"wrdata {name}-{self.tag}.txt {' '.join(self.sweep)}"]


PFET = Threshold("pfet", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, "vth", "vth0_mv")
# judge every nfet kind, special_nfet_01v8 too, by the plain nfet_01v8's threshold
NFET = Threshold("nfet", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, "vthn", "vth0n_mv")
THRESHOLDS = {threshold.kind: threshold for threshold in (PFET, NFET)}


def vth0(vgs, current, w, l):
    """|Vgs| where |Id| first reaches 100 nA x W/L, interpolated on log |Id|."""
    vgs, current = np.abs(np.asarray(vgs, float)), np.abs(np.asarray(current, float))
    if len(vgs) < 2 or len(vgs) != len(current) or not np.all(np.isfinite(vgs) & np.isfinite(current)):
        raise ValueError("threshold sweep is garbled")
    order = np.argsort(vgs, kind="stable")
    vgs, current = vgs[order], current[order]
    target = VTH_CURRENT * w / l
    reached = np.nonzero(current >= target)[0]
    if not len(reached):
        raise ValueError(f"threshold sweep never reaches {target * 1e9:.0f} nA (at most {current.max() * 1e9:.3g} nA "
                         f"by |Vgs| {vgs[-1]:.3f} V)")
    k = reached[0]
    if k == 0:
        raise ValueError(f"threshold sweep starts above {target * 1e9:.0f} nA")
    low, high = np.log(max(current[k - 1], 1e-30)), np.log(current[k])
    return float(vgs[k - 1] + (np.log(target) - low) * (vgs[k] - vgs[k - 1]) / (high - low))


def stressed_share(t, over, start, stop):
    """Share of [start, stop] with over > 0, over taken as linear between time points."""
    t, over = np.asarray(t, float), np.asarray(over, float)
    if len(t) < 2 or len(t) != len(over) or not np.all(np.isfinite(t) & np.isfinite(over)):
        raise ValueError("waveform is garbled")
    if np.any(np.diff(t) < 0):
        raise ValueError("waveform time runs backwards")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.4g}..{stop:.4g} s is not inside the waveform's {t[0]:.4g}..{t[-1]:.4g} s")

    # clip to the window
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    x = np.interp(grid, t, over)
    a, b, dt = x[:-1], x[1:], np.diff(grid)

    # add whole intervals, then the stressed part of each crossing
    on = np.where((a > 0) & (b > 0), dt, 0.0)
    cross = (a > 0) != (b > 0)
    share = np.where(a > 0, a, b)[cross] / np.abs(a - b)[cross]
    on[cross] = dt[cross] * share
    return float(on.sum() / (stop - start))


def overdrive(kind, d, g, s, vth):
    """How far the gate sits past Vth0 from the diffusion that stresses it: the higher one of a pfet, the lower one
    of an nfet."""
    if kind == "pfet":
        return np.maximum(d, s) - g - vth
    if kind == "nfet":
        return g - np.minimum(d, s) - vth
    raise ValueError(f"no stress rule for kind {kind}")


def fractions(t, waves, devices, vth, start, stop):
    """Stress share of each device from its (kind, drain, gate, source) and the threshold of each kind."""
    out = {}
    for name, (kind, d, g, s) in devices.items():
        for node in (d, g, s):
            if node not in waves:
                raise ValueError(f"no waveform of node {node} ({name})")
        if kind not in vth:
            raise ValueError(f"no {kind} threshold ({name})")
        out[name] = stressed_share(t, overdrive(kind, waves[d], waves[g], waves[s], vth[kind]), start, stop)
    return out


def device_nets(devices, netlist, cell):
    """Extracted (kind, drain, gate, source) of every schematic device; its fingers share them."""
    found = {e.name: e for e in devmap.read(netlist, cell)}
    mapping = devmap.match(devices, list(found.values()))
    first = {name: found[fingers[0]] for name, fingers in mapping.items()}
    return {d.name: (d.kind, first[d.name].d, first[d.name].g, first[d.name].s) for d in devices}


def schematic_nets(devices):
    """(kind, drain, gate, source) of every schematic device."""
    return {d.name: (d.kind, d.d, d.g, d.s) for d in devices}


def run(bench, name, sources, stop, vectors, step=10e-12):
    """One ngspice run: a threshold sweep for each kind, then the transient; returns waves and Vth0 by kind."""
    extra = [line for threshold in THRESHOLDS.values() for line in threshold.lines()]
    before = [line for threshold in THRESHOLDS.values() for line in threshold.control(name, bench.vdd)]
    w = bench.transient(name, sources, stop, vectors, step=step, extra=extra, before=before)
    vth = {}
    for kind, threshold in THRESHOLDS.items():
        gate, drain = threshold.sweep
        sweep = ngspice.read_wrdata(bench.folder / f"{name}-{threshold.tag}.txt", threshold.sweep, scale="v-sweep")
        vth[kind] = vth0(sweep[gate], sweep[drain], threshold.w, threshold.l)
    return w, vth


class Workload:
    """Random D for 200 cycles after a short warm-up, sampled on each rising edge."""

    def __init__(self, bench, devices, cycles=CYCLES, warmup=WARMUP):
        self.bench = bench
        self.devices = devices
        self.cycles = cycles
        self.warmup = warmup
        self.period = PERIOD[bench.corner]

    def data(self):
        rng = np.random.default_rng(SEED)
        return [int(v) for v in rng.random(self.warmup + self.cycles) < P_ONE]

    def run(self):
        b, T = self.bench, self.period
        bits = self.data()
        edges = [T * (k + 1) for k in range(len(bits))]
        # set D for edge k 10% of a period after edge k-1
        d_events = [(0.5 * T if k == 0 else edges[k - 1] + 0.1 * T, bit) for k, bit in enumerate(bits)]
        sources = [f"vclk clk 0 {pwl(clock_events(edges, T), b.vdd, SLEW)}",
                   f"vd d 0 {pwl(d_events, b.vdd, SLEW)}"]
        nodes = sorted({n for _, *nets in self.devices.values() for n in nets} | {"Q"}, key=str.lower)
        vectors = [probe(n) for n in nodes]
        # run a little past the window so its end is inside the waveform
        start = edges[self.warmup]
        stop = start + self.cycles * T
        w, vth = run(b, "stress", sources, stop + 0.05 * T, vectors)

        # check the flop took every bit before trusting its nodes
        errors = Function.judge(w["time"], w[probe("Q")], edges, bits, b.vdd, T)
        if errors:
            raise ngspice.SimError(f"{b.cell}: Q misses D at {len(errors)} checks, first {errors[0]}")

        waves = {n: w[probe(n)] for n in nodes}
        share = fractions(w["time"], waves, self.devices, vth, start, stop)
        return share, vth


def report(share, vth):
    """Figures as `name = number` lines: every device, then each kind's threshold."""
    names = sorted(share, key=devmap.natural)
    return ([f"{name} = {share[name]:.5f}" for name in names]
            + [f"{threshold.figure} = {vth[kind] * 1000:.2f}" for kind, threshold in THRESHOLDS.items()])
