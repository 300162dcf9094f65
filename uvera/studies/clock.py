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


class Timing:
    """CLK->Q with early data, and setup as the D arrival that pushes CLK->Q
    out by 10%, for one data value, with CLK driven through clkbuf_1.

    The whole search runs in one ngspice process: a reference with a whole
    period of setup, the window's two ends, then STEPS halvings."""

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
        return [*search.declare(search.KEPT + ("clock_pass", "reset_worst", "clock_ps", "reference_ps")),
                "save v(clk) v(q)",
                *search.block(self.tag, (f"{-T / 4:.9e}", f"{T:.9e}"), STEPS, step, f"{T:.9e}"),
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
            last, width = search.parse(log, self.tag, STEPS)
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
