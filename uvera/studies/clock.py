"""Clock energy, CLK->Q and setup beside the kit's flop"""
import concurrent.futures as futures
import pathlib
import re

import numpy as np

from uvera.char import ngspice, search
from uvera.studies.bench import PORTS, FlopBench, pwl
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
# up to 10 ps where nothing moves (scff_1's CLK->Q at ss moved 0.7 ps against a 2 ps cap)
STEP, TMAX = 2e-12, 10e-12
ACTIVITY_CYCLES = 64
# a leakage window's halves may differ by 10%, or by what moves a cycle's
# energy by 1 aJ: slow tails of a few tenths of a nA last hundreds of ns
SETTLED_SHARE, SETTLED_AJ = 0.10, 1e-18
SEED = 20261220


class Timing:
    """CLK->Q with early data, and setup as the D arrival that pushes CLK->Q
    out by 10%, for one data value, with CLK driven through clkbuf_1.

    The whole search runs in one ngspice process: a reference with a whole
    period of setup, which is the window's top, then STEPS halvings."""

    tag = "setup"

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

    def step(self, tran, edges):
        """Control lines of one transient with D moving `s` before the edge.

        They leave ok and tcq for the search, keep the CLK pin crossing of
        the last pass in clock_pass and the largest miss of Q's reset level
        in reset_worst."""
        b, T, v = self.bench, self.period, self.value
        half, reset = b.vdd / 2, (1 - v) * b.vdd
        sense = "rise" if v else "fall"
        return [
            # move D's ramp by s
            f"compose pw values 0 {reset:g} 1 {reset:g} 2 {v * b.vdd:g}",
            f"let pw[2] = {edges[1] - RAMP / 2:.9e} - s", f"let pw[4] = pw[2] + {RAMP:.9e}",
            "alter @vd[pwl] = pw", tran,
            # meas keeps 7 digits, which at 12 ns is 0.01 ps, so times are taken from the edge
            f"meas tran clock_cross trig at={edges[1]:.9e} targ v(clk) val={half:g} rise=1 td={edges[1] - T / 4:.9e}",
            f"let clock_at = {edges[1]:.9e} + clock_cross",
            # a Q that never crosses keeps 1 s and fails
            "let q_cross = 1",
            f"meas tran q_cross trig at={edges[1]:.9e} targ v(q) val={half:g} {sense}=1 td=$&clock_at",
            f"meas tran q_before find v(q) at={edges[1] - RAMP:.9e}",
            # judge the push-out
            "let tcq = q_cross - clock_cross",
            f"let ok = (tcq le {T / 2:.9e}) and (tcq le {1 + PUSHOUT:g}*tref)",
            "if ok", "let clock_pass = clock_cross", "end",
            # keep the worst reset level
            f"let reset_off = abs(q_before - {reset:g})",
            "if reset_off gt reset_worst", "let reset_worst = reset_off", "end",
            "destroy all"]

    def control(self, tran, edges):
        """The search's control lines around one transient command."""
        T = self.period
        step = self.step(tran, edges)
        kept = search.KEPT + ("clock_pass", "reset_worst", "clock_ps", "reference_ps")
        # the reference run, a whole period of setup, stands for the window's top
        return [*search.declare(kept), "save v(clk) v(q)",
                *search.reference(self.tag, f"{T:.9e}", step, judge=(f"let ok = ok and (tcq le {1 + PUSHOUT:g}*tref)",)),
                *search.halve(self.tag, (f"{-T / 4:.9e}", f"{T:.9e}"), STEPS, step, top_passed=True),
                "let clock_ps = clock_pass * 1e12", "let reference_ps = tref * 1e12",
                f"echo \"figures {self.tag} $&reference_ps $&clock_ps $&reset_worst\""]

    def run(self):
        """(tcq, setup) in seconds; setup by a fixed-count bisection."""
        b, T = self.bench, self.period
        sources, edges = self.sources(T)
        log = b.simulate(self.tag, sources, edges[1] + T, lambda tran: self.control(tran, edges),
                         step=STEP, tmax=TMAX, extra=[self.kit(BUFFER)], may_fail=("q_cross",))
        return self.read(log)

    def read(self, log):
        """(tcq, setup) in seconds from a search log, checked against its record.

        Setup is taken at the CLK pin of the last pass; D is ideal, so its 50%
        crossing is exactly the searched value before the buffer's edge."""
        b, T = self.bench, self.period
        found = re.findall(rf"^figures {self.tag} (\S+) (\S+) (\S+)$", log, re.M)
        if len(found) != 1:
            raise ngspice.SimError(f"{b.cell}: {len(found)} figures lines in the setup search log, not 1")
        try:
            reference, clock_ps, reset = (float(x) for x in found[0])
        except ValueError:
            raise ngspice.SimError(f"{b.cell}: unreadable figures {found[0]} in the setup search log") from None
        if not np.all(np.isfinite([reference, clock_ps, reset])):
            raise ngspice.SimError(f"{b.cell}: figures {found[0]} of the setup search are not finite")
        if reset > 0.1 * b.vdd:
            raise ngspice.SimError(f"{b.cell}: the reset cycle left Q {reset:.3f} V off {(1 - self.value) * b.vdd:g} V")
        try:
            at, top = search.read_reference(log, self.tag)
            last, width, _ = search.read(log, self.tag, STEPS, width=1.25 * T * 1e12, top=top, after=at)
        except search.SearchError as e:
            raise ngspice.SimError(f"{b.cell}: {e}") from None
        # refuse a search that never passed
        if last > T * 1e12 - width / 2:
            raise ngspice.SimError(f"{b.cell}: the setup search never passed")
        return reference * 1e-12, (clock_ps + last) * 1e-12


class Energy:
    """Clock energy a cycle with D held at 0, at 1, and toggling: the DUT's
    supply plus its own clkbuf_1's, less an unloaded clkbuf_1's, less leakage."""

    def __init__(self, bench, period=None, kit=ngspice.kit_subckt, step=STEP, tmax=TMAX):
        self.bench = bench
        self.period = period or PERIOD[bench.corner]
        self.kit = kit
        self.step, self.tmax = step, tmax

    def schedule(self):
        """Segment starts, clock edges, D steps and leakage windows of the run.

        Leakage is taken with the clock stopped low after the flop has seen
        edges: at 0.9 V dfxtp_1's initial operating point leaves its slave at
        its balance point, drawing several times its true leakage. The window
        opens 4 periods into the gap, because at 0.9 V the CLK net and the
        flop still draw microamps 2 periods after the last edge."""
        T = self.period
        span = (CYCLES + 2) * T
        quiet = 6 * T
        # warm-up, a quiet gap, held 0, held 1, a quiet gap, toggling, alternating
        warm = T
        held0 = warm + span + quiet
        held1 = held0 + span
        toggle = held1 + span + quiet
        alternate = toggle + span
        stop = alternate + span
        starts = {"warm": warm, "held0": held0, "held1": held1, "toggle": toggle, "alternate": alternate}
        edges = [s + k * T + T / 2 for s in (warm, held0, held1, toggle, alternate) for k in range(CYCLES + 2)]
        d = [(held1 - T / 4, 1)]
        level = 1
        for k in range(CYCLES + 2):
            level = 1 - level
            d.append((toggle + k * T + T / 2 + 0.1 * T, level))
        for k in range(0, CYCLES + 2, 2):
            level = 1 - level
            d.append((alternate + k * T + T / 2 + 0.1 * T, level))
        leak = {"start": (T / 4, 3 * T / 4),
                "held0": (warm + span + 4 * T, held0 - T / 4),
                "held1": (held1 + span + 4 * T, toggle - T / 4)}
        return starts, edges, d, leak, stop

    def drive(self, name, edges, d, stop, extra=()):
        """One transient with CLK through the DUT's own clkbuf_1 beside an
        unloaded one: (waveforms, power from the DUT's and its buffer's supplies)."""
        b, T = self.bench, self.period
        clk = []
        for e in edges:
            clk += [(e, 1), (e + T / 2, 0)]
        sources = [*extra, f"vramp ramp 0 {pwl(clk, b.vdd, RAMP)}",
                   f"vd d 0 {pwl(d, b.vdd, RAMP)}",
                   f"vbuf vbuf 0 {b.vdd}", f"vidle vidle 0 {b.vdd}",
                   f"xbuf ramp vgnd vnb vbuf vbuf clkb {BUFFER}",
                   "vpin clkb clk 0",
                   f"xidle ramp vgnd vnb vidle vidle idle {BUFFER}"]
        vectors = ["i(vvpwr)", "i(vbuf)", "i(vidle)", "i(vpin)"]
        w = b.transient(name, sources, stop, vectors, step=self.step, tmax=self.tmax, extra=[self.kit(BUFFER)])
        # supplies deliver -i through their own source
        return w, -b.vdd * (w["i(vvpwr)"] + w["i(vbuf)"] - w["i(vidle)"])

    def run(self):
        b, T = self.bench, self.period
        starts, edges, d, windows, stop = self.schedule()
        settled(edges, {k: w for k, w in windows.items() if k != "start"}, T)
        span = (CYCLES + 2) * T
        # an enable high exactly in the cycles whose edge takes a new D, as a data-driven one would be
        enable = [(starts["held0"], 0), (starts["toggle"], 1)]
        for k in range(0, CYCLES, 2):
            enable += [(starts["alternate"] + (k + 1.6) * T, 0), (starts["alternate"] + (k + 2.6) * T, 1)]
        gate = [f"vgate gate 0 {pwl(enable, b.vdd, RAMP, start=1)}"] if "GATE" in b.ports else []
        w, power = self.drive("energy", edges, d, stop, gate)
        t = w["time"]
        # the initial state is printed, never used, and may start off its rails (POWER_UP)
        leak = {k: mean_power(t, power, window, None if k == "start" else settle_limit(T))
                for k, window in windows.items()}
        leak["toggle"] = leak["alternate"] = (leak["held0"] + leak["held1"]) / 2
        per_cycle = {}
        for name in ("held0", "held1", "toggle", "alternate"):
            s = starts[name]
            keep = (t >= s + 2 * T) & (t <= s + span)
            per_cycle[name] = (np.trapezoid(power[keep], t[keep]) - leak[name] * CYCLES * T) / CYCLES
        held0, held1, toggle, alternate = (per_cycle[k] for k in ("held0", "held1", "toggle", "alternate"))
        # the buffer's share alone: what charging the CLK pin takes from its supply
        keep = (t >= starts["held0"] + 2 * T) & (t <= starts["held0"] + span)
        buffer = -b.vdd * np.trapezoid((w["i(vbuf)"] - w["i(vidle)"])[keep], t[keep]) / CYCLES
        # CLK pin charge on the rising edges of the held-0 segment
        pin = -w["i(vpin)"][keep]
        charge = np.trapezoid(np.clip(pin, 0, None), t[keep]) / CYCLES
        if min(held0, held1, toggle, alternate, buffer) <= 0:
            raise ngspice.SimError(f"{b.cell}: a clock energy is not positive (held {held0 * 1e15:.3f}, "
                                   f"{held1 * 1e15:.3f}, toggling {toggle * 1e15:.3f}, alternating "
                                   f"{alternate * 1e15:.3f}, buffer {buffer * 1e15:.3f} fJ)")
        return {"e_held0_fj": held0 * 1e15, "e_held1_fj": held1 * 1e15,
                "e_held_fj": max(held0, held1) * 1e15, "e_toggle_fj": toggle * 1e15,
                "e_alternate_fj": alternate * 1e15,
                "clk_cap_ff": charge / b.vdd * 1e15, "leak_nw": leak["toggle"] * 1e9,
                "leak_held0_nw": leak["held0"] * 1e9, "leak_held1_nw": leak["held1"] * 1e9,
                "leak_start_nw": leak["start"] * 1e9, "buffer_fj": buffer * 1e15}


def settled(edges, windows, period):
    """Refuse a leakage window that opens less than a period after the first clock edge."""
    if not edges:
        raise ngspice.SimError("the clock bench has no clock edge")
    for name, (start, end) in windows.items():
        if end <= start:
            raise ngspice.SimError(f"leakage window {name} is empty ({start:.3e} to {end:.3e} s)")
        if start < min(edges) + period:
            raise ngspice.SimError(f"leakage window {name} opens at {start * 1e9:.3f} ns, before the flop "
                                   f"has seen a whole clock cycle (first edge {min(edges) * 1e9:.3f} ns)")


def settle_limit(period):
    """(share, watts) by which a leakage window's two halves may differ."""
    return SETTLED_SHARE, SETTLED_AJ / period


def mean_power(t, power, window, settle):
    """Time-weighted mean power over a window, refused unless its two halves agree."""
    def mean(a, b):
        keep = (t >= a) & (t <= b)
        lt = t[keep]
        if len(lt) < 2:
            raise ngspice.SimError(f"no samples in the leakage window {a:.3e} to {b:.3e} s")
        # time-weighted: ngspice's steps are not even
        return float(np.trapezoid(power[keep], lt) / (lt[-1] - lt[0]))
    if settle is None:
        return mean(*window)
    middle = (window[0] + window[1]) / 2
    first, second = mean(window[0], middle), mean(middle, window[1])
    share, floor = settle
    if abs(first - second) > max(share * max(abs(first), abs(second)), floor):
        raise ngspice.SimError(f"leakage has not settled: {first * 1e9:.4f} nW in the first half of the window, "
                               f"{second * 1e9:.4f} nW in the second")
    return mean(*window)


class Activity(Energy):
    """Clock energy a cycle when D changes in a fixed share of the cycles, at
    cycles drawn with a fixed seed."""

    def __init__(self, bench, activity, period=None, kit=ngspice.kit_subckt, cycles=ACTIVITY_CYCLES,
                 step=STEP, tmax=TMAX):
        if not 0 <= activity <= 1:
            raise ValueError(f"activity {activity} is not a share of cycles")
        super().__init__(bench, period, kit, step, tmax)
        self.activity, self.cycles = activity, cycles

    def changes(self):
        """The cycles whose D differs from the last: exactly round(activity x cycles) of them."""
        count = round(self.activity * self.cycles)
        order = np.random.default_rng(SEED).permutation(self.cycles)
        return sorted(int(k) for k in order[:count])

    def run(self):
        b, T = self.bench, self.period
        quiet = 6 * T
        warm, span = T, 4 * T
        first = warm + span + quiet
        stop = first + (self.cycles + 1) * T
        edges = [warm + k * T + T / 2 for k in range(4)] + [first + k * T + T / 2 for k in range(self.cycles + 1)]
        window = (warm + span + 4 * T, first - T)
        settled(edges, {"activity": window}, T)
        # D moves after the edge before each changing cycle's own edge
        d, level = [], 0
        for k in self.changes():
            level = 1 - level
            d.append((first + k * T - T / 2 + 0.1 * T, level))
        w, power = self.drive("activity", edges, d, stop)
        t = w["time"]
        leak = mean_power(t, power, window, settle_limit(T))
        # each cycle runs from half a period before its edge
        keep = (t >= first - T / 2) & (t <= first - T / 2 + self.cycles * T)
        energy = (np.trapezoid(power[keep], t[keep]) - leak * self.cycles * T) / self.cycles
        if energy <= 0:
            raise ngspice.SimError(f"{b.cell}: clock energy at activity {self.activity:.3f} is not positive")
        return {"energy_fj": energy * 1e15, "activity": len(self.changes()) / self.cycles}


def energy_at(f, activity):
    """Clock energy a cycle of one flop when D changes in a share of the
    cycles, at random, from its held, toggling and alternating figures.

    A cycle costs the mean of the two held figures, plus the toggling excess
    when D changes, plus a cost for each run of changing cycles (a gate's
    enable that rises and falls again), which the alternating figure gives:
    there every change is a run of one. Random D has activity x (1 -
    activity) runs a cycle."""
    values = [f[k] for k in ("e_held0_fj", "e_held1_fj", "e_toggle_fj", "e_alternate_fj")]
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"the activity model needs positive energies, not {values}")
    held = (f["e_held0_fj"] + f["e_held1_fj"]) / 2
    run = 2 * f["e_alternate_fj"] - held - f["e_toggle_fj"]
    return held + activity * (f["e_toggle_fj"] - held) + activity * (1 - activity) * run


def break_even(dut, reference, steps=1000):
    """Share of cycles with a D change below which the DUT takes less clock
    energy than the reference: 1 where it wins at every activity, 0 where it
    loses with D held."""
    def saving(a):
        return energy_at(reference, a) - energy_at(dut, a)
    if saving(0.0) <= 0:
        return 0.0
    grid = np.linspace(0.0, 1.0, steps + 1)
    for lo, hi in zip(grid[:-1], grid[1:]):
        if saving(hi) <= 0:
            # bisect the first step that loses
            for _ in range(60):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if saving(mid) > 0 else (lo, mid)
            return float(hi)
    return 1.0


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


def measure(benches, period=None, kit=ngspice.kit_subckt):
    """Energy, CLK->Q and setup of each bench, by its key, in one pool."""
    jobs = {}
    with futures.ThreadPoolExecutor(ngspice.cores()) as pool:
        for key, b in benches.items():
            jobs[(key, "energy")] = pool.submit(Energy(b, period, kit).run)
            for value in (1, 0):
                vb = FlopBench(b.cell, b.netlist, b.corner, f"{b.folder}_d{value}", b.header, ports=b.ports)
                jobs[(key, value)] = pool.submit(Timing(vb, value, period, kit).run)
    found = {}
    for key in benches:
        f = dict(jobs[(key, "energy")].result())
        sums = []
        for value, edge in ((1, "rise"), (0, "fall")):
            tcq, setup = jobs[(key, value)].result()
            f[f"tcq_{edge}_ps"], f[f"setup_{edge}_ps"] = tcq * 1e12, setup * 1e12
            sums.append((tcq + setup) * 1e12)
        f["overhead_ps"] = overhead(sums)
        found[key] = f
    return found


def ratios(dut, reference):
    """The DUT's ratios over dfxtp_1 and its break-even activity."""
    return {"e_held_ratio": dut["e_held_fj"] / reference["e_held_fj"],
            "e_toggle_ratio": dut["e_toggle_fj"] / reference["e_toggle_fj"],
            "clk_cap_ratio": dut["clk_cap_ff"] / reference["clk_cap_ff"],
            "overhead_ratio": dut["overhead_ps"] / reference["overhead_ps"],
            "break_even_activity": break_even(dut, reference)}


def reference_benches(corner, folder, header=None, kit=ngspice.kit_subckt, gated=True):
    """dfxtp_1 and, if asked, dfxtp_1 behind dlclkp_1, keyed by their figures' prefixes."""
    benches = {"dfxtp_": FlopBench(REFERENCE, kit(REFERENCE), corner, f"{folder}/dfxtp", header)}
    if gated:
        text = "\n".join([kit(GATE), kit(REFERENCE), GATED_NETLIST])
        benches["gated_"] = FlopBench(GATED, text, corner, f"{folder}/gated", header, ports=PORTS + ("GATE",))
    return benches


def figures(cell, netlist, corner, folder, header=None, kit=ngspice.kit_subckt, period=None, gated=False):
    """Every clock figure of the DUT, of dfxtp_1 and (if asked) of dfxtp_1
    behind dlclkp_1, and the DUT's ratios over dfxtp_1."""
    benches = {"": FlopBench(cell, netlist, corner, f"{folder}/dut", header),
               **reference_benches(corner, folder, header, kit, gated)}
    found = measure(benches, period, kit)
    out = {prefix + k: v for prefix, f in found.items() for k, v in f.items()}
    out.update(ratios(found[""], found["dfxtp_"]))
    return out
