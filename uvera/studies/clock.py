"""Clock energy, CLK->Q and setup beside the kit's flop"""
import concurrent.futures as futures
import pathlib

import numpy as np

from uvera.char import ngspice
from uvera.studies.bench import PORTS, FlopBench, level_at, pwl
from uvera.studies.function import PERIOD

REFERENCE = "sky130_fd_sc_hd__dfxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_1"
BUFFER = "sky130_fd_sc_hd__clkbuf_1"
GATED = "gated_dfxtp_1"
# dfxtp_1 behind dlclkp_1, as one flop with an enable
GATED_NETLIST = f"""
.subckt {GATED} CLK D VGND VNB VPB VPWR Q GATE
xgate CLK GATE VGND VNB VPB VPWR gclk {GATE}
xflop gclk D VGND VNB VPB VPWR Q {REFERENCE}
.ends {GATED}
"""
RAMP = 100e-12
CYCLES = 16
PUSHOUT = 0.10
STEPS = 14
BENCH_PERIOD = 4e-9       # the clock bench's period at every corner
# ngspice caps its step at the print step unless told: 2 ps printed, steps
# up to 10 ps where nothing moves (CLK->Q within 0.7 ps of a 2 ps cap, setup_3 at ss)
STEP, TMAX = 2e-12, 10e-12


def crossing_time(t, v, level, after, rising):
    """First time after `after` that v crosses level in the given sense, or None."""
    keep = t >= after
    t, v = t[keep], v[keep]
    if len(t) < 2:
        return None
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


class Timing:
    """CLK->Q with early data, and setup as the D arrival that pushes CLK->Q
    out by 10%, for one data value, with CLK driven through clkbuf_1."""

    def __init__(self, bench, value, period=None, kit=ngspice.kit_subckt):
        self.bench = bench
        self.value = value
        self.period = period or PERIOD[bench.corner]
        self.kit = kit

    def sources(self, setup):
        """Reset cycle stores !value, then D moves to value `setup` before the measured edge.

        The edge times are those of the buffer's input; the measured setup is
        taken at the CLK pin afterwards."""
        b, T, v = self.bench, self.period, self.value
        edges = (T, 3 * T)
        clk = [(edges[0], 1), (edges[0] + T / 2, 0), (edges[1], 1), (edges[1] + T / 2, 0)]
        d = [(T / 4, 1 - v), (edges[1] - setup - RAMP / 2, v)]
        gate = [f"vgate gate 0 {b.vdd}"] if "GATE" in b.ports else []
        return [f"vramp ramp 0 {pwl(clk, b.vdd, RAMP)}",
                f"vd d 0 {pwl(d, b.vdd, RAMP, start=1 - v)}",
                f"xbuf ramp vgnd vnb vpb vpwr clk {BUFFER}", *gate], edges

    def tcq(self, setup, name):
        b = self.bench
        sources, edges = self.sources(setup)
        w = b.transient(name, sources, edges[1] + self.period, ["v(clk)", "v(d)", "v(q)"],
                        step=STEP, tmax=TMAX, extra=[self.kit(BUFFER)])
        t = w["time"]
        half = b.vdd / 2
        clk = crossing_time(t, w["v(clk)"], half, edges[1] - self.period / 4, True)
        d = crossing_time(t, w["v(d)"], half, edges[0] + self.period / 2, bool(self.value))
        q0 = level_at(t, w["v(q)"], edges[1] - RAMP)
        if abs(q0 - (1 - self.value) * b.vdd) > 0.1 * b.vdd:
            raise ngspice.SimError(f"{b.cell}: the reset cycle left Q at {q0:.3f} V")
        q = crossing_time(t, w["v(q)"], half, clk, bool(self.value))
        if clk is None or d is None:
            raise ngspice.SimError(f"{b.cell}: CLK or D never crossed vdd/2 in {name}")
        return (None if q is None or q > clk + self.period / 2 else q - clk), clk - d

    def run(self):
        """(tcq, setup) in seconds; setup by a fixed-count bisection."""
        T = self.period
        base, _ = self.tcq(T, "tcq")
        if base is None:
            raise ngspice.SimError(f"{self.bench.cell}: Q never took D with a whole period of setup")
        limit = base * (1 + PUSHOUT)
        good, bad = T, -T / 4
        worse, _ = self.tcq(bad, "setup_low")
        if worse is not None and worse <= limit:
            raise ngspice.SimError(f"{self.bench.cell}: the setup search window holds no failure")
        setup_at_good = None
        for k in range(STEPS):
            mid = (good + bad) / 2
            delay, measured = self.tcq(mid, f"setup_{k}")
            if delay is not None and delay <= limit:
                good, setup_at_good = mid, measured
            else:
                bad = mid
        if setup_at_good is None:
            raise ngspice.SimError(f"{self.bench.cell}: the setup search never passed")
        return base, setup_at_good


class Energy:
    """Clock energy a cycle with D held at 0, at 1, and toggling: the DUT's
    supply plus its own clkbuf_1's, less an unloaded clkbuf_1's, less leakage."""

    def __init__(self, bench, period=None, kit=ngspice.kit_subckt, step=STEP, tmax=TMAX):
        self.bench = bench
        self.period = period or PERIOD[bench.corner]
        self.kit = kit
        self.step, self.tmax = step, tmax

    def run(self):
        b, T = self.bench, self.period
        quiet = 4 * T
        # segments: warm-up, held 0, held 1, toggling; each judged from its third cycle on
        span = (CYCLES + 2) * T
        starts = [quiet + k * span for k in range(4)]
        edges = [quiet + k * T + T / 2 for k in range(4 * (CYCLES + 2))]
        clk = []
        for e in edges:
            clk += [(e, 1), (e + T / 2, 0)]
        d = [(starts[2] - T / 4, 1)]
        level = 1
        for k in range(CYCLES + 2):
            level = 1 - level
            d.append((starts[3] + k * T + T / 2 + 0.1 * T, level))
        stop = starts[3] + span
        # an enabled gate only while D toggles, as a data-driven enable would have it
        gate = [f"vgate gate 0 {pwl([(starts[1], 0), (starts[3], 1)], b.vdd, RAMP, start=1)}"] \
            if "GATE" in b.ports else []
        sources = [*gate, f"vramp ramp 0 {pwl(clk, b.vdd, RAMP)}",
                   f"vd d 0 {pwl(d, b.vdd, RAMP)}",
                   f"vbuf vbuf 0 {b.vdd}", f"vidle vidle 0 {b.vdd}",
                   f"xbuf ramp vgnd vnb vbuf vbuf clkb {BUFFER}",
                   "vpin clkb clk 0",
                   f"xidle ramp vgnd vnb vidle vidle idle {BUFFER}"]
        vectors = ["i(vvpwr)", "i(vbuf)", "i(vidle)", "i(vpin)"]
        w = b.transient("energy", sources, stop, vectors, step=self.step, tmax=self.tmax, extra=[self.kit(BUFFER)])
        t = w["time"]
        # supplies deliver -i through their own source
        power = -b.vdd * (w["i(vvpwr)"] + w["i(vbuf)"] - w["i(vidle)"])
        leak_window = (t >= quiet / 2) & (t <= quiet - T / 4)
        # time-weighted: ngspice's steps are not even
        lt = t[leak_window]
        leak = float(np.trapezoid(power[leak_window], lt) / (lt[-1] - lt[0]))
        per_cycle = []
        for s in starts[1:]:
            keep = (t >= s + 2 * T) & (t <= s + span)
            per_cycle.append((np.trapezoid(power[keep], t[keep]) - leak * CYCLES * T) / CYCLES)
        held0, held1, toggle = per_cycle
        # the buffer's share alone: what charging the CLK pin takes from its supply
        keep = (t >= starts[1] + 2 * T) & (t <= starts[1] + span)
        buffer = -b.vdd * np.trapezoid((w["i(vbuf)"] - w["i(vidle)"])[keep], t[keep]) / CYCLES
        # CLK pin charge on the rising edges of the held-0 segment
        keep = (t >= starts[1] + 2 * T) & (t <= starts[1] + span)
        pin = -w["i(vpin)"][keep]
        charge = np.trapezoid(np.clip(pin, 0, None), t[keep]) / CYCLES
        if min(held0, held1, toggle, buffer) <= 0:
            raise ngspice.SimError(f"{b.cell}: a clock energy is not positive (held {held0 * 1e15:.3f}, "
                                   f"{held1 * 1e15:.3f}, toggling {toggle * 1e15:.3f}, buffer {buffer * 1e15:.3f} fJ)")
        return {"e_held0_fj": held0 * 1e15, "e_held1_fj": held1 * 1e15,
                "e_held_fj": max(held0, held1) * 1e15, "e_toggle_fj": toggle * 1e15,
                "clk_cap_ff": charge / b.vdd * 1e15, "leak_nw": leak * 1e9, "buffer_fj": buffer * 1e15}


def extracted_kit(folder):
    """Kit subcircuits as `signoff extract` wrote them into folder."""
    def read(name):
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ngspice.SimError(f"no extracted netlist of {name} at {path} (run: make char)")
        return path.read_text()
    return read


def report(out):
    """The bench's printed figures, `name = number`."""
    return [f"{k} = {v:.6g}" for k, v in out.items()]


def overhead(sums):
    """The larger (CLK->Q + setup) of the two data values: it sets the period."""
    if len(sums) != 2 or any(not np.isfinite(v) or v <= 0 for v in sums):
        raise ValueError(f"overhead needs two positive sums, not {sums}")
    return max(sums)


def figures(cell, netlist, corner, folder, header=None, kit=ngspice.kit_subckt, period=None, gated=False):
    """Every clock figure of the DUT, of dfxtp_1 and (if asked) of dfxtp_1
    behind dlclkp_1, and the DUT's ratios over dfxtp_1."""
    benches = {"": FlopBench(cell, netlist, corner, f"{folder}/dut", header),
               "dfxtp_": FlopBench(REFERENCE, kit(REFERENCE), corner, f"{folder}/dfxtp", header)}
    if gated:
        text = "\n".join([kit(GATE), kit(REFERENCE), GATED_NETLIST])
        benches["gated_"] = FlopBench(GATED, text, corner, f"{folder}/gated", header, ports=PORTS + ("GATE",))
    jobs = {}
    with futures.ThreadPoolExecutor(ngspice.cores()) as pool:
        for prefix, b in benches.items():
            jobs[(prefix, "energy")] = pool.submit(Energy(b, period, kit).run)
            for value in (1, 0):
                vb = FlopBench(b.cell, b.netlist, corner, f"{b.folder}_d{value}", header, ports=b.ports)
                jobs[(prefix, value)] = pool.submit(Timing(vb, value, period, kit).run)
    out = {}
    for prefix in benches:
        for k, v in jobs[(prefix, "energy")].result().items():
            out[prefix + k] = v
        sums = []
        for value, edge in ((1, "rise"), (0, "fall")):
            tcq, setup = jobs[(prefix, value)].result()
            out[f"{prefix}tcq_{edge}_ps"] = tcq * 1e12
            out[f"{prefix}setup_{edge}_ps"] = setup * 1e12
            sums.append((tcq + setup) * 1e12)
        out[f"{prefix}overhead_ps"] = overhead(sums)
    out["e_held_ratio"] = out["e_held_fj"] / out["dfxtp_e_held_fj"]
    out["e_toggle_ratio"] = out["e_toggle_fj"] / out["dfxtp_e_toggle_fj"]
    out["clk_cap_ratio"] = out["clk_cap_ff"] / out["dfxtp_clk_cap_ff"]
    out["overhead_ratio"] = out["overhead_ps"] / out["dfxtp_overhead_ps"]
    return out
