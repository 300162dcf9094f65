"""NBTI stress of a flop's pfets"""
import numpy as np

from uvera.char import ngspice
from uvera.studies import devmap
from uvera.studies.bench import probe, pwl
from uvera.studies.function import PERIOD, SLEW, Function, clock_events

SEED = 12
CYCLES = 200
WARMUP = 4
P_ONE = 0.5

# threshold by constant current, minimum hvt pfet
VTH_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
VTH_W, VTH_L = 0.42, 0.15
VTH_CURRENT = 100e-9
VTH_VDS = 0.05
VTH_STEP = 1e-3
SWEEP = ["v(vthg)", "i(vvthd)"]


def vth_lines():
    """The threshold device, source and bulk at ground, drain 50 mV below."""
    return [f"xvth vthd vthg 0 0 {VTH_MODEL} w={VTH_W} l={VTH_L}",
            f"vvthd vthd 0 {-VTH_VDS}", "vvthg vthg 0 0"]


def vth_control(name, vdd):
    return [f"save {' '.join(SWEEP)}",
            f"dc vvthg 0 {-vdd:g} {-VTH_STEP:g}",
            f"wrdata {name}-vth.txt {' '.join(SWEEP)}"]


def vth0(vgs, current, w=VTH_W, l=VTH_L):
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


def fractions(t, waves, pfets, vth, start, stop):
    """Stress share of each pfet from its (drain, gate, source) node waveforms."""
    out = {}
    for name, (d, g, s) in pfets.items():
        for node in (d, g, s):
            if node not in waves:
                raise ValueError(f"no waveform of node {node} ({name})")
        over = np.maximum(waves[d], waves[s]) - waves[g] - vth
        out[name] = stressed_share(t, over, start, stop)
    return out


def pfet_nets(devices, netlist, cell):
    """Extracted (drain, gate, source) nets of every schematic pfet; its fingers share them."""
    found = {e.name: e for e in devmap.read(netlist, cell)}
    mapping = devmap.match(devices, list(found.values()))
    return {d.name: (found[mapping[d.name][0]].d, found[mapping[d.name][0]].g, found[mapping[d.name][0]].s)
            for d in devices if d.kind == "pfet"}


def run(bench, name, sources, stop, vectors, step=10e-12):
    """One ngspice run: the threshold sweep, then the transient; returns waves and |Vth0|."""
    w = bench.transient(name, sources, stop, vectors, step=step, extra=vth_lines(),
                        before=vth_control(name, bench.vdd))
    sweep = ngspice.read_wrdata(bench.folder / f"{name}-vth.txt", SWEEP, scale="v-sweep")
    return w, vth0(sweep["v(vthg)"], sweep["i(vvthd)"])


class Workload:
    """Random D for 200 cycles after a short warm-up, sampled on each rising edge."""

    def __init__(self, bench, pfets, cycles=CYCLES, warmup=WARMUP):
        self.bench = bench
        self.pfets = pfets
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
        nodes = sorted({n for nets in self.pfets.values() for n in nets} | {"Q"}, key=str.lower)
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
        share = fractions(w["time"], waves, self.pfets, vth, start, stop)
        return share, vth


def report(share, vth):
    """Figures as `name = number` lines."""
    names = sorted(share, key=devmap.natural)
    return [f"{name} = {share[name]:.5f}" for name in names] + [f"vth0_mv = {vth * 1000:.2f}"]
