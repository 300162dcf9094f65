"""Characterisation analyses, one class each"""
import itertools
import math
import pathlib
import re

import numpy as np

from uvera.char import ngspice, search
from uvera.char.deck import CharError, ramp_points, vector

NS, PF = 1e-9, 1e-12
DELAY, SLEW_LO, SLEW_HI = 0.5, 0.2, 0.8      # the kit's thresholds
RAMP_SHARE = SLEW_HI - SLEW_LO                # a ramp's 20-80% share
PUSHOUT = 0.10                                # violation_delay_degrade_pct
SETTLED = 0.02                                # share of vdd an output may miss its rail by
STEP = (0.25, 4e-12, 50e-12)                  # largest time step: share of the ramp, floor, cap
SLOW_SHARE = 0.05                             # the cap's share of a slow ramp

# Constraint searches: the seeding pass's time step and final width, the
# window and final width of a seeded point, and the bilinear guess's window
# per second of ramp change. A seed fell up to 4.0 ps from its point's final
# value and a bilinear guess up to 0.038 s per s of ramp change, so the
# windows reach twice and 2.6 times as far.
SEED_STEP = 50e-12
SEED_WIDTH = 2e-12
FINE_WINDOW = 16e-12
RESOLUTION = 0.5e-12
BEND = 0.1

# settling time: (fixed s, s per pF of load) and the search margin in s
PACE = {"tt": (0.6 * NS, 150 * NS, 1.0 * NS), "ss": (1.2 * NS, 300 * NS, 2.5 * NS)}

# A flop's master may take longer to write than PACE allows, so every flop
# frame holds D and the clock phase LONG longer before each measured edge,
# and a first reference run again with twice the stretch may move CLK->Q by
# no more than FRAME_SHARE or FRAME_FLOOR, or the job fails.
LONG = {"tt": 1.6 * NS, "ss": 2.4 * NS}
FRAME_SHARE, FRAME_FLOOR = 0.01, 1e-12

# A least pulse's CLK pulses as (measured, D): store 0 and hold it, then 1
# after that held edge, 0 and 1 after edges that fired, hold 1, and 0 after a
# held edge. The edge before a capture decides how long some cells take to
# write (uvera_ddcg_1's master stays shut until its gated clock falls).
PULSES = ((False, 0), (True, 1), (True, 0), (True, 1), (False, 1), (True, 0))
FIRST = 0.1 * NS


def ramp(slew_ns):
    """Full-swing time of the kit's ramp driver for a 20-80% slew."""
    return slew_ns * NS / RAMP_SHARE


def logic(function, levels):
    """Value of a Liberty function for {pin: 0/1}."""
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    expr = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
                  else str(levels[m.group(1)]), expr)
    return int(bool(eval(expr, {"__builtins__": {}})))


def side_states(function, pin, inputs):
    """For each sense of `pin`, the states of the other inputs that give it."""
    others = [p for p in inputs if p != pin]
    senses = {"positive_unate": [], "negative_unate": []}
    for combo in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, combo))
        low, high = logic(function, {**state, pin: 0}), logic(function, {**state, pin: 1})
        if high > low:
            senses["positive_unate"].append(state)
        elif low > high:
            senses["negative_unate"].append(state)
    return {k: v for k, v in senses.items() if v}


def slowest(scores):
    """Index of the largest score; the first of equal ones."""
    if not scores:
        raise ValueError("no side state to choose from")
    best = 0
    for k, score in enumerate(scores):
        if not np.isfinite(score):
            raise ValueError(f"side state {k} has no delay ({score})")
        if score > scores[best]:
            best = k
    return best


class Job:
    """One ngspice process in its own folder."""

    kind = "job"
    # planned is the exact count, or for a search the most it may run
    bounded = False

    def __init__(self, bench, grid, folder):
        self.bench = bench
        self.grid = grid
        self.folder = pathlib.Path(folder) / self.name
        self.transients = 0
        self.vdd = bench.vdd
        self.pace = PACE[bench.process]

    @property
    def name(self):
        return self.kind

    @property
    def weight(self):
        """Rough cost for ordering: transients times devices."""
        return max(1, self.planned) * self.bench.devices

    def fail(self, message):
        return CharError(self.bench.cell, self.bench.corner, self.name, message)

    def settle(self, ramp_s, load_pf):
        fixed, per_pf, _ = self.pace
        return 1.5 * ramp_s + fixed + per_pf * load_pf

    def simulate(self, body, control, tag="run", may_fail=()):
        deck = self.bench.deck(f"{self.bench.cell} {self.name} at {self.bench.corner}", body, control)
        try:
            return ngspice.run(deck, self.folder, tag, may_fail=may_fail)
        except ngspice.SimError as e:
            raise self.fail(str(e)) from None

    def values(self, log, names):
        try:
            return ngspice.measures(log, names)
        except ngspice.SimError as e:
            raise self.fail(str(e)) from None

    def check_level(self, value, target, what):
        if abs(value - target * self.vdd) > SETTLED * self.vdd:
            raise self.fail(f"{what}: {value:.3f} V, not settled at {target * self.vdd:.2f} V")

    def tran(self, stop, ramp_s, least=0.0):
        share, floor, cap = STEP
        # let slow ramps take longer steps
        step = max(min(max(ramp_s * share, floor), max(cap, ramp_s * SLOW_SHARE)), least)
        # run a little past the last measure, which ngspice refuses at the very end
        return f"tran {step:.3e} {stop + 20e-12:.6e} 0 {step:.3e}"

    def edge_measures(self, tag, pin, out, t0, in_rise, out_rise):
        """Delay and 20-80% slew of `out` after `pin` moves at t0."""
        v = self.vdd
        ei, eo = ("rise" if in_rise else "fall"), ("rise" if out_rise else "fall")
        lo, hi = (SLEW_LO, SLEW_HI) if out_rise else (SLEW_HI, SLEW_LO)
        return [f"meas tran d{tag} trig v({pin}) val={DELAY * v:g} td={t0:.6e} {ei}=1 "
                f"targ v({out}) val={DELAY * v:g} td={t0:.6e} {eo}=1",
                f"meas tran s{tag} trig v({out}) val={lo * v:g} td={t0:.6e} {eo}=1 "
                f"targ v({out}) val={hi * v:g} td={t0:.6e} {eo}=1"]


class CombinationalArc(Job):
    """Delay, slew and energy of one input and sense: every side state at two
    table corners, then the slowest over the whole grid."""

    kind = "arc"

    def __init__(self, bench, grid, folder, pin, out, sense, states):
        self.pin, self.out, self.sense, self.states = pin, out, sense, states
        super().__init__(bench, grid, folder)

    @property
    def name(self):
        return f"arc_{self.pin}_{self.sense.split('_')[0]}"

    @property
    def planned(self):
        return 49 + 2 * len(self.states)

    def point(self, tag, slew, load):
        """One transient: the pin rises, then falls; the output follows by its sense."""
        r = ramp(slew)
        w = self.settle(r, load)
        t1, t2 = 0.1 * NS, 0.1 * NS + w
        stop = t2 + w
        rises = self.sense == "positive_unate"
        p, o = self.pin.lower(), self.out.lower()
        lines = [f"alter cl_{o} = {load * PF:.6e}",
                 f"alter @v{p}[pwl] = {vector(np.ravel(ramp_points([(t1, 1), (t2, 0)], self.vdd, r, 0)))}",
                 self.tran(stop, r),
                 *self.edge_measures(f"1_{tag}", p, o, t1, True, rises),
                 *self.edge_measures(f"2_{tag}", p, o, t2, False, not rises),
                 *self.bench.energy(f"e1_{tag}", t1, t2), *self.bench.energy(f"e2_{tag}", t2, stop),
                 f"meas tran v1_{tag} find v({o}) at={t2:.6e}",
                 f"meas tran v2_{tag} find v({o}) at={stop:.6e}",
                 "destroy all"]
        return lines, t2 - t1

    def side(self, state):
        return [f"alter v{q.lower()} dc = {lvl * self.vdd:g}" for q, lvl in state.items()]

    def body(self):
        return [self.bench.instance(), *self.bench.supplies(),
                f"v{self.pin.lower()} {self.pin.lower()} 0 pwl(0 0 1 0)",
                *[f"v{q.lower()} {q.lower()} 0 dc 0" for q in self.states[0]],
                f"cl_{self.out.lower()} {self.out.lower()} 0 1f"]

    def run(self):
        g = self.grid
        body = self.body()
        corners = [(0, 0), (len(g.slews) - 1, len(g.loads) - 1)]
        control = search.declare([f"keep{e}_{k}_{c}" for k in range(len(self.states)) for e in (1, 2)
                                  for c in range(2)] + [f"score{k}" for k in range(len(self.states))]
                                 + ["best", "top"])

        # screen every side state at two table corners
        for k, state in enumerate(self.states):
            control += self.side(state)
            for c, (i, j) in enumerate(corners):
                lines = self.point(f"sc{k}_{c}", g.slews[i], g.loads[j])[0]
                # keep the delays past `destroy all`
                control += lines[:-1] + [f"let keep{e}_{k}_{c} = d{e}_sc{k}_{c}" for e in (1, 2)] + lines[-1:]
            control.append(f"let score{k} = " + " + ".join(f"keep{e}_{k}_{c}" for e in (1, 2) for c in range(2)))

        # pick the slowest and set it
        control += ["let top = score0"]
        for k in range(1, len(self.states)):
            control += [f"if score{k} gt top", f"let best = {k}", f"let top = score{k}", "end"]
        for k, state in enumerate(self.states):
            control += [f"if best eq {k}", *self.side(state), "end"]
        control.append("print best")

        # sweep the grid
        windows = {}
        for i, slew in enumerate(g.slews):
            for j, load in enumerate(g.loads):
                lines, windows[i, j] = self.point(f"{i}_{j}", slew, load)
                control += lines
        log = self.simulate(body, control)
        self.transients = 2 * len(self.states) + len(g.slews) * len(g.loads)
        return self.collect(log, windows)

    def collect(self, log, windows):
        g = self.grid
        names = [f"d{e}_sc{k}_{c}" for k in range(len(self.states)) for e in (1, 2) for c in range(2)]
        screen = self.values(log, names)
        scores = [sum(screen[f"d{e}_sc{k}_{c}"] for e in (1, 2) for c in range(2)) for k in range(len(self.states))]
        best = slowest(scores)
        said = self.values(log, ["best"])["best"]
        if int(said) != best:
            raise self.fail(f"ngspice swept side state {int(said)}, the slowest is {best} (scores {scores})")
        rises = self.sense == "positive_unate"
        shape = (len(g.slews), len(g.loads))
        tables = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                               "energy_rise", "energy_fall")}
        for (i, j), w in windows.items():
            tag = f"{i}_{j}"
            v = self.values(log, [f"d1_{tag}", f"s1_{tag}", f"d2_{tag}", f"s2_{tag}", f"v1_{tag}", f"v2_{tag}",
                                  f"e1_{tag}_p", f"e1_{tag}_b", f"e2_{tag}_p", f"e2_{tag}_b"])
            self.check_level(v[f"v1_{tag}"], int(rises), f"{self.out} at the end of point {tag}, first edge")
            self.check_level(v[f"v2_{tag}"], int(not rises), f"{self.out} at the end of point {tag}, second edge")
            first, second = ("rise", "fall") if rises else ("fall", "rise")
            tables[f"cell_{first}"][i, j] = v[f"d1_{tag}"] / NS
            tables[f"{first}_transition"][i, j] = v[f"s1_{tag}"] / NS
            tables[f"cell_{second}"][i, j] = v[f"d2_{tag}"] / NS
            tables[f"{second}_transition"][i, j] = v[f"s2_{tag}"] / NS
            tables[f"energy_{first}"][i, j] = self.bench.joules(v, f"e1_{tag}")
            tables[f"energy_{second}"][i, j] = self.bench.joules(v, f"e2_{tag}")
        bad = [k for k, t in tables.items() if k.startswith(("cell", "rise_t", "fall_t")) and np.any(t <= 0)]
        if bad:
            raise self.fail(f"non-positive {', '.join(bad)}")
        return {"pin": self.pin, "out": self.out, "sense": self.sense, "state": self.states[best],
                "scores_ns": [s / NS for s in scores], "window_s": {f"{i}_{j}": w for (i, j), w in windows.items()},
                **{k: t.tolist() for k, t in tables.items()}}


class FlopJob(Job):
    """Common parts of the flop analyses: CLK, D and a loaded Q, in frames
    stretched by LONG."""

    clock, data, out = "CLK", "D", "Q"

    def __init__(self, bench, grid, folder):
        super().__init__(bench, grid, folder)
        self.long = LONG[bench.process]

    def body(self, load_pf):
        return [self.bench.instance(), *self.bench.supplies(),
                "vclk clk 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)",
                f"cl_q q 0 {load_pf * PF:.6e}"]

    def pwl(self, source, events, r, start=0):
        return f"alter @v{source}[pwl] = {vector(np.ravel(ramp_points(events, self.vdd, r, start)))}"

    def check_runs(self, log):
        """Refuse a log with a transient that no search record holds."""
        ran = len(re.findall(r"^No\. of Data Rows", log, re.M))
        if ran != self.transients:
            raise self.fail(f"ngspice ran {ran} transients, the search records hold {self.transients}")

    def check_frame(self, long, double):
        """Fail where doubling the stretch moves the first point's reference
        delays by more than FRAME_SHARE or FRAME_FLOOR."""
        if not steady(long, double):
            raise self.fail(f"a frame stretched by {2 * self.long / NS:g} ns moves the reference CLK->Q "
                            f"from {' / '.join(f'{v / PF:.2f}' for v in long)} ps to "
                            f"{' / '.join(f'{v / PF:.2f}' for v in double)} ps, more than "
                            f"{100 * FRAME_SHARE:g}% or {FRAME_FLOOR / PF:g} ps: LONG is too short for the cell")

    def doubled(self, tag, top, step, names, init):
        """Control lines of the first reference once more in the doubled
        frame, before its own; the reference after it sets tref."""
        return [*search.reference(f"{tag}_double", f"{top:.9e}", step, init=init, keep=()),
                *search.frame_record(f"{tag}_double", names)]

    def check_doubled(self, log, tag):
        """Fail unless the doubled frame's reference stored its value and moved
        the first reference's delays by no more than the allowance."""
        try:
            search.read_reference(log, f"{tag}_double")
            long, double = [tuple(v * PF for v in search.read_frame(log, name)) for name in (tag, f"{tag}_double")]
        except search.SearchError as e:
            raise self.fail(str(e)) from None
        self.check_frame(long, double)


def steady(long, double, share=FRAME_SHARE, floor=FRAME_FLOOR):
    """Whether a doubled frame moves every delay by no more than the allowance."""
    if len(long) != len(double) or not long:
        raise ValueError(f"delays {long} and {double} do not pair")
    return all(abs(a - b) <= max(share * abs(b), floor) for a, b in zip(long, double))


def stretched_steps(width, unstretched):
    """Halvings of a whole-reach window that the stretch has widened: enough
    to end no wider than STEPS_FULL halvings leave the unstretched one."""
    return search.STEPS_FULL + max(0, math.ceil(math.log2(width / unstretched) - 1e-9))


class ClockToQ(FlopJob):
    """CLK->Q delay, Q slew and the energy of each Q edge over the grid."""

    kind = "clk_to_q"

    @property
    def planned(self):
        return len(self.grid.slews) * len(self.grid.loads) + 1

    def point(self, i, j, stretch, tag=None):
        """Control lines of one grid point and its plan entry: CLK stores 0,
        D rises and is stored, then D falls and is stored."""
        g = self.grid
        slew, load = g.slews[i], g.loads[j]
        rd = ramp(g.data_slews[0])
        margin = self.pace[2]
        r = ramp(slew)
        half = r + self.settle(r, load) + rd
        # D settles a whole search reach and the stretch before each capture
        low = max(half, 2 * r + rd + margin) + stretch
        ta, fa = 0.1 * NS, 0.1 * NS + half
        tb, fb = fa + low, fa + low + half
        tc, fc = fb + low, fb + low + half
        tag = tag or f"{i}_{j}"
        clk = [(ta, 1), (fa, 0), (tb, 1), (fb, 0), (tc, 1), (fc, 0)]
        d = [(fa + r, 1), (fb + r, 0)]
        lines = [f"alter cl_q = {load * PF:.6e}", self.pwl("clk", clk, r), self.pwl("d", d, rd),
                 self.tran(fc, r),
                 *self.edge_measures(f"r_{tag}", "clk", "q", tb, True, True),
                 *self.edge_measures(f"f_{tag}", "clk", "q", tc, True, False),
                 *self.bench.energy(f"er_{tag}", tb, fb), *self.bench.energy(f"ef_{tag}", tc, fc),
                 f"meas tran qa_{tag} find v(q) at={tb:.6e}",
                 f"meas tran qb_{tag} find v(q) at={fb:.6e}",
                 f"meas tran qc_{tag} find v(q) at={fc:.6e}",
                 "destroy all"]
        return lines, (fb - tb, load)

    def read(self, log, tag):
        v = self.values(log, [f"dr_{tag}", f"sr_{tag}", f"df_{tag}", f"sf_{tag}", f"qa_{tag}", f"qb_{tag}",
                              f"qc_{tag}", f"er_{tag}_p", f"er_{tag}_b", f"ef_{tag}_p", f"ef_{tag}_b"])
        self.check_level(v[f"qa_{tag}"], 0, f"Q before the rising capture at {tag}")
        self.check_level(v[f"qb_{tag}"], 1, f"Q after the rising capture at {tag}")
        self.check_level(v[f"qc_{tag}"], 0, f"Q after the falling capture at {tag}")
        return v

    def run(self):
        g = self.grid
        # the first point once more in the doubled frame
        control, plan = self.point(0, 0, 2 * self.long, tag="double")[0], {}
        for i in range(len(g.slews)):
            for j in range(len(g.loads)):
                lines, plan[i, j] = self.point(i, j, self.long)
                control += lines
        log = self.simulate(self.body(g.loads[0]), control)
        self.transients = 1 + len(plan)
        delays = {tag: self.read(log, tag) for tag in ("0_0", "double")}
        self.check_frame(*[(v[f"dr_{tag}"], v[f"df_{tag}"]) for tag, v in delays.items()])
        shape = (len(g.slews), len(g.loads))
        tables = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                               "energy_rise", "energy_fall")}
        for (i, j), (w, load) in plan.items():
            tag = f"{i}_{j}"
            v = self.read(log, tag)
            tables["cell_rise"][i, j] = v[f"dr_{tag}"] / NS
            tables["rise_transition"][i, j] = v[f"sr_{tag}"] / NS
            tables["cell_fall"][i, j] = v[f"df_{tag}"] / NS
            tables["fall_transition"][i, j] = v[f"sf_{tag}"] / NS
            tables["energy_rise"][i, j] = self.bench.joules(v, f"er_{tag}")
            tables["energy_fall"][i, j] = self.bench.joules(v, f"ef_{tag}")
        return {"window_s": {f"{i}_{j}": w for (i, j), (w, _) in plan.items()},
                **{k: t.tolist() for k, t in tables.items()}}


class Constraint(FlopJob):
    """Setup or hold for D rising or falling: the D edge time, from CLK's 50%,
    at which CLK->Q has grown by 10%, by bisection on the 3x3 grid.

    Point (0,0) halves the whole reach. A point on the first row or column
    first narrows its neighbour's window with a cheap coarse-step pass, then
    halves a few ps around that seed. An inner point halves around the
    bilinear guess from its three searched neighbours."""

    bounded = True

    def __init__(self, bench, grid, folder, check, edge):
        if check not in ("setup", "hold") or edge not in ("rise", "fall"):
            raise ValueError(f"no constraint {check} {edge}")
        self.check, self.edge = check, edge
        super().__init__(bench, grid, folder)

    @property
    def name(self):
        return f"{self.check}_{self.edge}"

    @property
    def planned(self):
        """The most transients the searches may run, the doubled frame's reference included."""
        count = 1
        for _i, _j, kind, steps, _windows in self.searches():
            count += 1 + sum(search.most(n, top_passed=(kind == "full")) for _name, n in steps)
        return count

    def captured(self):
        """The value stored at the measured edge: setup keeps D's new value,
        hold the value that D's late edge leaves."""
        new = 1 if self.edge == "rise" else 0
        return new if self.check == "setup" else 1 - new

    def reach(self, i, j):
        return ramp(self.grid.clock_slews[i]) + ramp(self.grid.data_slews[j]) + self.pace[2]

    def point(self, i, j, stretch, least=0.0):
        """(CLK and load lines, transient lines for the current s, the s of
        the reference) of one grid point; least is the smallest time step.

        The stretch lengthens the low phase before the edge, and for setup
        also how early the reference moves D."""
        g = self.grid
        load = g.loads[0]
        margin = self.pace[2]
        v = self.captured()
        vh = DELAY * self.vdd
        r, rd = ramp(g.clock_slews[i]), ramp(g.data_slews[j])
        settle = self.settle(r, load)
        low = 1.5 * r + 2.5 * rd + margin + 0.1 * NS + stretch
        high = 1.5 * (r + rd) + margin + settle
        ta, fa = 0.1 * NS, 0.1 * NS + high
        tb, fb = fa + low, fa + low + high
        clk50 = tb + r / 2

        # vd's times are set from s inside the loop
        if self.check == "setup":
            base = [0, (1 - v) * self.vdd, 1, (1 - v) * self.vdd, 2, v * self.vdd]
            times = [f"let pw[2] = {clk50 - rd / 2:.9e} - s", "let pw[4] = pw[2] + " + f"{rd:.9e}"]
            top = self.reach(i, j) + stretch
        else:
            early = fa + r
            base = [0, (1 - v) * self.vdd, early, (1 - v) * self.vdd, early + rd, v * self.vdd,
                    3, v * self.vdd, 4, (1 - v) * self.vdd]
            times = [f"let pw[6] = {clk50 - rd / 2:.9e} + s", "let pw[8] = pw[6] + " + f"{rd:.9e}"]
            top = self.reach(i, j)
        sense = "rise" if v else "fall"
        step = [f"compose pw values {' '.join(f'{x:.9e}' for x in base)}", *times,
                "alter @vd[pwl] = pw", self.tran(fb, min(r, rd), least),
                "let mtq = 1", f"meas tran mtq when v(q)={vh:g} {sense}=1 td={tb:.6e}",
                "let mqe = -1", f"meas tran mqe find v(q) at={fb:.6e}",
                f"let tcq = mtq - {clk50:.9e}",
                f"let ok = (tcq le {1 + PUSHOUT:g}*tref) and (abs(mqe - {v * self.vdd:g}) lt {0.1 * self.vdd:g})",
                "destroy all"]
        setup = [self.pwl("clk", [(ta, 1), (fa, 0), (tb, 1)], r), f"alter cl_q = {load * PF:.6e}"]
        return setup, step, top

    def searches(self):
        """Per grid point in search order: (i, j, kind, [(pass, halvings)], windows).

        kind is full, seeded or bilinear; each window is a (centre, half
        width) pair of a control expression and seconds."""
        g = self.grid
        margin = self.pace[2]
        ramps = [ramp(x) for x in g.clock_slews], [ramp(x) for x in g.data_slews]
        found = []
        for i in range(len(g.clock_slews)):
            for j in range(len(g.data_slews)):
                r, rd = ramps[0][i], ramps[1][j]
                if i == j == 0:
                    # from a whole reach before the edge to the reference
                    reach = self.reach(i, j)
                    grow = self.long if self.check == "setup" else 0.0
                    found.append((i, j, "full", [("full", stretched_steps(2 * reach + grow, 2 * reach))],
                                  [(f"{grow / 2:.9e}", reach + grow / 2)]))
                elif i == 0 or j == 0:
                    pi, pj = (i, j - 1) if j else (i - 1, j)
                    half = abs(r - ramps[0][pi]) + abs(rd - ramps[1][pj]) + margin / 2
                    coarse = math.ceil(math.log2(2 * half / SEED_WIDTH))
                    fine = round(math.log2(FINE_WINDOW / RESOLUTION))
                    found.append((i, j, "seeded", [("coarse", coarse), ("fine", fine)],
                                  [(f"res_{pi}_{pj}", half), ("seed", FINE_WINDOW / 2)]))
                else:
                    change = abs(r - ramps[0][i - 1]) + abs(rd - ramps[1][j - 1])
                    steps = max(1, math.ceil(math.log2(2 * BEND * change / RESOLUTION)))
                    guess = f"res_{i}_{j - 1} + res_{i - 1}_{j} - res_{i - 1}_{j - 1}"
                    found.append((i, j, "bilinear", [("fine", steps)], [(guess, RESOLUTION * 2 ** (steps - 1))]))
        return found

    def run(self):
        g = self.grid
        control, plan = [], self.searches()
        judge = (f"let ok = ok and (tcq le {1 + PUSHOUT:g}*tref)",)
        for k, (i, j, _kind, steps, windows) in enumerate(plan):
            setup, step, top = self.point(i, j, self.long)
            tag = f"{self.name}_{i}_{j}"
            if k == 0:
                setup2, step2, top2 = self.point(i, j, 2 * self.long)
                control += [*setup2, *self.doubled(tag, top2, step2, ["tcq"], ("let tref = 1",))]
            control += [*setup, *search.reference(tag, f"{top:.9e}", step, judge=judge)]
            if k == 0:
                control += search.frame_record(tag, ["tcq"])

            # search each pass, keeping the coarse bracket's middle as the seed
            for (name, count), (centre, half) in zip(steps, windows):
                window = (f"{centre} - {half:.9e}", f"{centre} + {half:.9e}")
                if name == "full":
                    control += search.halve(tag, window, count, step, top_passed=True)
                elif name == "coarse":
                    # a coarse time step is cheap where a fast ramp sets a fine one
                    coarse = self.point(i, j, self.long, least=SEED_STEP)[1]
                    control += [*search.halve(f"{tag}_coarse", window, count, coarse), "let seed = (lo + hi) / 2"]
                else:
                    control += search.halve(tag, window, count, step)
            control.append(f"let res_{i}_{j} = hi")

        # run, then check every record and count its transients
        kept = search.KEPT + ("seed",) + tuple(f"res_{i}_{j}" for i, j, *_ in plan)
        log = self.simulate(self.body(g.loads[0]), search.declare(kept) + control, may_fail=("mtq",))
        table = np.zeros((len(g.clock_slews), len(g.data_slews)))
        self.check_doubled(log, f"{self.name}_0_0")
        self.transients = 1
        try:
            for i, j, _kind, steps, windows in plan:
                tag = f"{self.name}_{i}_{j}"
                at, top = search.read_reference(log, tag)
                self.transients += 1
                for (name, count), (_centre, half) in zip(steps, windows):
                    which = f"{tag}_coarse" if name == "coarse" else tag
                    value, _width, ran = search.read(log, which, count, width=2 * half / PF,
                                                     top=top if name == "full" else None, after=at)
                    self.transients += ran
                table[i, j] = value * PF / NS
        except search.SearchError as e:
            raise self.fail(str(e)) from None
        self.check_runs(log)
        return {"check": self.check, "edge": self.edge, "values": table.tolist()}


class PulseWidth(FlopJob):
    """Least CLK high or low pulse, 50% to 50%, that still stores both values
    after a held and after a fired edge with CLK->Q grown by no more than 10%."""

    bounded = True

    def __init__(self, bench, grid, folder, level):
        if level not in ("high", "low"):
            raise ValueError(f"no pulse level {level}")
        self.level = level
        super().__init__(bench, grid, folder)

    @property
    def name(self):
        return f"pulse_{self.level}"

    @property
    def planned(self):
        """The most transients the searches may run, the doubled frame's reference included."""
        return 1 + len(self.grid.clock_slews) * (1 + search.most(search.STEPS_FULL, top_passed=True))

    def span(self, i):
        """Settling time after an edge at clock slew i."""
        r = ramp(self.grid.clock_slews[i])
        return r + self.settle(r, self.grid.loads[0]) + ramp(self.grid.data_slews[0])

    def top(self, i, stretch):
        """The reference pulse of clock slew i, which is its window's top."""
        return ramp(self.grid.clock_slews[i]) + self.span(i) + stretch

    def plan(self, i, stretch):
        """pulse_plan at clock slew i: D moves a span after the latest end of
        a pulse, and the stretch lengthens the phase before the next, in which
        D settles."""
        span = self.span(i)
        return pulse_plan(self.level, ramp(self.grid.clock_slews[i]), self.top(i, stretch), span, span + stretch)

    def step(self, i, stretch):
        """Transient lines of a run at clock slew i for the current s."""
        r, top = ramp(self.grid.clock_slews[i]), self.top(i, stretch)
        pulses, d, stop = self.plan(i, stretch)
        settled = [start + top + r + self.span(i) for start, measured, _v in pulses if measured]
        return [*self.pulse_lines(pulses, r, top), self.pwl("d", d, ramp(self.grid.data_slews[0])), self.tran(stop, r),
                *pulse_measures(pulses, settled, self.level, r, self.vdd), "destroy all"]

    def run(self):
        g = self.grid
        load = g.loads[0]
        delays = pulse_delays()
        init = tuple(f"let tref{d[1:]} = 1" for d in delays)
        judge = (f"let ok = ok and {within(delays)}",)
        first = f"{self.name}_0"

        control = [f"alter cl_q = {load * PF:.6e}",
                   *self.doubled(first, self.top(0, 2 * self.long), self.step(0, 2 * self.long), delays, init)]
        for i in range(len(g.clock_slews)):
            tag = f"{self.name}_{i}"
            top = self.top(i, self.long)
            step = self.step(i, self.long)
            # the reference run is the window's top
            control += [f"alter cl_q = {load * PF:.6e}",
                        *search.reference(tag, f"{top:.9e}", step, init=init,
                                          keep=tuple(f"let tref{d[1:]} = {d}" for d in delays), judge=judge)]
            if i == 0:
                control += search.frame_record(tag, delays)
            control += search.halve(tag, ("1e-12", f"{top:.9e}"), search.STEPS_FULL, step, top_passed=True)
        control = search.declare(search.KEPT) + control
        log = self.simulate(self.body(load), control, may_fail=tuple(f"mt{d[1:]}" for d in delays))
        values = []
        self.check_doubled(log, first)
        self.transients = 1
        try:
            for i in range(len(g.clock_slews)):
                tag = f"{self.name}_{i}"
                top = self.top(i, self.long)
                at, ref = search.read_reference(log, tag)
                value, _width, ran = search.read(log, tag, search.STEPS_FULL, width=(top - 1e-12) / PF,
                                                 top=ref, after=at)
                self.transients += 1 + ran
                values.append(value * PF / NS)
        except search.SearchError as e:
            raise self.fail(str(e)) from None
        self.check_runs(log)
        return {"level": self.level, "values": values}

    def pulse_lines(self, pulses, r, top):
        """vclk: a first rise for a low pulse, then each pulse, s wide where
        measured and top wide where not (50% to 50%).

        A pulse shorter than its ramp turns into a triangle on the same slopes,
        which keeps its 50% width."""
        rest, away = (0, 1) if self.level == "high" else (1, 0)
        head = [(FIRST, 1)] if self.level == "low" else []
        fixed = np.ravel(ramp_points(head, self.vdd, r, 0)).tolist()
        lines = [f"let r = {r:.9e}",
                 "let lvl = (s + r) / (2 * r)", "if lvl gt 1", "let lvl = 1", "end",
                 "let up = (s + r) / 2", "if up gt r", "let up = r", "end",
                 "let down = (s + r) / 2 + 1e-13", "if s gt down", "let down = s", "end",
                 f"let peak = {rest * self.vdd:g} + ({away - rest} * {self.vdd:g}) * lvl"]
        points = [f"{v:.9e}" for v in fixed]
        for t, measured, _value in pulses:
            if measured:
                points += [f"{t:.9e}", f"{rest * self.vdd:g}", f"{t:.9e} + up", "peak",
                           f"{t:.9e} + down", "peak", f"{t:.9e} + s + r", f"{rest * self.vdd:g}"]
            else:
                points += [f"{v:.9e}" for v in (t, rest * self.vdd, t + r, away * self.vdd,
                                                t + top, away * self.vdd, t + top + r, rest * self.vdd)]
        lines.append(f"compose clkpw values {' '.join('0' for _ in points)}")
        lines += [f"let clkpw[{k}] = {p}" for k, p in enumerate(points)]
        lines.append("alter @vclk[pwl] = clkpw")
        return lines


def pulse_order(level):
    """PULSES, after a first CLK rise (low) or a first pulse (high) that stores 0."""
    return PULSES if level == "low" else ((False, 0), *PULSES)


def pulse_plan(level, r, top, settle, lead):
    """CLK pulses [(start, measured, D)], D's events and the stop time of the
    pulse order: D moves `settle` after the latest end of a pulse (one top
    wide), and the next pulse starts `lead` after that."""
    latest = FIRST + r if level == "low" else 0
    pulses, d, now = [], [], 0
    for measured, value in pulse_order(level):
        if value != now:
            d.append((latest + settle, value))
            now = value
        start = latest + settle + lead
        pulses.append((start, measured, value))
        latest = start + top + r
    return pulses, d, latest + settle


def pulse_delays():
    """Names of the measured pulses' CLK->Q delays."""
    return [f"d{k}" for k in range(1, 1 + sum(measured for measured, _v in PULSES))]


def within(delays):
    """ngspice test that each delay is within the push-out of its reference."""
    return " and ".join(f"({d} le {1 + PUSHOUT:g}*tref{d[1:]})" for d in delays)


def pulse_measures(pulses, settled, level, r, vdd):
    """Lines that set each measured pulse's CLK->Q (d1, d2, ...), tcq the
    largest, and ok where each is within its push-out and Q has settled at
    the new value by its time in `settled`. A low pulse captures at its end."""
    lines, stored, delays = [], [], []
    measured = [(start, value) for start, m, value in pulses if m]
    for k, ((start, value), at) in enumerate(zip(measured, settled), 1):
        delays.append(f"d{k}")
        sense = "rise" if value else "fall"
        lines += [f"let c{k} = {start + r / 2:.9e}" + (" + s" if level == "low" else ""),
                  f"let mt{k} = 1", f"meas tran mt{k} when v(q)={DELAY * vdd:g} {sense}=1 td={start:.6e}",
                  f"let mq{k} = -1", f"meas tran mq{k} find v(q) at={at:.6e}",
                  f"let d{k} = mt{k} - c{k}"]
        stored.append(f"(mq{k} gt {0.9 * vdd:g})" if value else f"(mq{k} lt {0.1 * vdd:g})")
    lines.append("let tcq = d1")
    for name in delays[1:]:
        lines += [f"if {name} gt tcq", f"let tcq = {name}", "end"]
    return lines + [f"let ok = {within(delays)} and {' and '.join(stored)}"]


class InputEnergy(FlopJob):
    """Energy of CLK's held edges, and of each D edge with the write it
    causes, over the input slews. CLK's job also takes the extra energy of
    the CLK fall after an edge that stored new data, which belongs to Q's
    arcs. D's job gives each edge in either CLK state: with CLK low the
    master writes in D's own window, and with CLK high it writes at the next
    CLK fall, which is counted less a held fall."""

    planned = 7

    def __init__(self, bench, grid, folder, pin):
        if pin not in (self.clock, self.data):
            raise ValueError(f"no flop input {pin}")
        self.pin = pin
        super().__init__(bench, grid, folder)

    @property
    def name(self):
        return f"energy_{self.pin}"

    def sequence(self, t, r):
        """CLK and D events and {window: (start, Q at its end)} of one slew."""
        if self.pin == self.clock:
            # store 0, held edges, store 1 and the fall after it, held edges, store 0 and the fall after it
            clk = [(t[0], 1), (t[1], 0), (t[2], 1), (t[3], 0), (t[5], 1), (t[6], 0), (t[7], 1), (t[8], 0),
                   (t[10], 1), (t[11], 0)]
            d = [(t[4], 1), (t[9], 0)]
            windows = {"rise0": (t[2], 0), "fall0": (t[3], 0), "after1": (t[6], 1), "rise1": (t[7], 1),
                       "fall1": (t[8], 1), "after0": (t[11], 0)}
        else:
            # D with CLK low; then with CLK high, written at the next fall, beside a held fall of each Q
            clk = [(t[0], 1), (t[1], 0), (t[4], 1), (t[5], 0), (t[6], 1), (t[8], 0), (t[9], 1), (t[10], 0),
                   (t[11], 1), (t[12], 0), (t[13], 1), (t[15], 0)]
            d = [(t[2], 1), (t[3], 0), (t[7], 1), (t[14], 0)]
            windows = {"low_rise": (t[2], 0), "low_fall": (t[3], 0), "held0": (t[5], 0), "high_rise": (t[7], 0),
                       "write1": (t[8], 0), "held1": (t[12], 1), "high_fall": (t[14], 1), "write0": (t[15], 1)}
        return clk, d, windows

    def run(self):
        g = self.grid
        load = g.loads[0]
        control, plan = [], []
        for i, slew in enumerate(g.slews):
            r = ramp(slew)
            # a write or a capture may take LONG past PACE
            half = r + self.settle(r, load) + self.long
            t = [0.1 * NS + k * half for k in range(17)]
            tag = f"{i}"
            clk, d, windows = self.sequence(t, r)
            stop = max(t0 for t0, _q in windows.values()) + half
            control += [self.pwl("clk", clk, r), self.pwl("d", d, r), self.tran(stop, r)]
            for key, (t0, _q) in windows.items():
                control += self.bench.energy(f"e{key}_{tag}", t0, t0 + half)
                control.append(f"meas tran q{key}_{tag} find v(q) at={t0 + half:.6e}")
            control.append("destroy all")
            plan.append((tag, half, windows))
        log = self.simulate(self.body(load), control)
        self.transients = len(plan)
        keys = (("energy_rise", "energy_fall", "after_rise", "after_fall") if self.pin == self.clock
                else ("low_rise", "low_fall", "high_rise", "high_fall"))
        out = {"pin": self.pin, "window_s": [], **{key: [] for key in keys}}
        for tag, half, windows in plan:
            e = {}
            for key, (_t0, q) in windows.items():
                v = self.values(log, [f"e{key}_{tag}_p", f"e{key}_{tag}_b", f"q{key}_{tag}"])
                self.check_level(v[f"q{key}_{tag}"], q, f"Q after the {key} window at slew {tag}")
                e[key] = self.bench.joules(v, f"e{key}_{tag}")
            if self.pin == self.clock:
                out["energy_rise"].append((e["rise0"] + e["rise1"]) / 2)
                out["energy_fall"].append((e["fall0"] + e["fall1"]) / 2)
                # the fall after storing 1 or 0, above a held fall of the same Q
                out["after_rise"].append(e["after1"] - e["fall1"])
                out["after_fall"].append(e["after0"] - e["fall0"])
            else:
                out["low_rise"].append(e["low_rise"])
                out["low_fall"].append(e["low_fall"])
                out["high_rise"].append(e["high_rise"] + e["write1"] - e["held0"])
                out["high_fall"].append(e["high_fall"] + e["write0"] - e["held1"])
            out["window_s"].append(half)
        return out


class Capacitance(Job):
    """Input capacitance as charge over swing, rising and falling, in every
    side state; the largest of the states is kept. A flop's input is moved in
    every state of the other input and of stored Q, after a CLK rise that
    moved Q and after one that held it."""

    kind = "capacitance"

    def __init__(self, bench, grid, folder, cell):
        self.cell = cell
        super().__init__(bench, grid, folder)

    @property
    def planned(self):
        return len(self.cases()[0])

    def cases(self):
        """One transient each: (events of every input, [(pin, state name,
        rise time, fall time)], window, {time: stored Q}, stop)."""
        ins = [p for p, d in self.cell.pins.items() if d != "output"]
        r = ramp(self.grid.slews[3])
        span = r + self.settle(r, self.grid.loads[0])
        cases = []
        if self.cell.sequential is None:
            t = [0.1 * NS + k * span for k in range(6)]
            for pin in ins:
                others = [p for p in ins if p != pin]
                for combo in itertools.product((0, 1), repeat=len(others)):
                    state = dict(zip(others, combo))
                    events = {p: [(0.0, lvl)] for p, lvl in state.items()}
                    events[pin] = [(t[1], 1), (t[3], 0)]
                    name = "".join(f"{p}{v}" for p, v in state.items())
                    cases.append((events, [(pin, name, t[1], t[3])], span, {}, t[5]))
            return cases, r
        clock, data = self.cell.sequential["clock"], self.cell.sequential["data"]
        # a master may write slower than PACE allows
        span += LONG[self.bench.process]
        # walk each pin through its eight states in one transient, a move a span
        for pin in (clock, data):
            moves, measures, stored = [], [], {}
            for other, q, last in itertools.product((0, 1), (0, 1), ("moved", "held")):
                first = q if last == "held" else 1 - q
                # store first, then q: the second rise moves Q or holds it
                moves += [(clock, 0), (data, first), (clock, 1), (data, q), (clock, 0), (clock, 1)]
                stored[len(moves) + 1] = q
                if pin == clock:
                    # D takes its state with CLK high; the measured rise stores it
                    moves += [(data, other), (clock, 0), (clock, 1)]
                    fall, rise, after = len(moves) - 1, len(moves), other
                else:
                    moves += [(clock, other), (data, 0), (data, 1), (data, 0)]
                    rise, fall, after = len(moves) - 1, len(moves), q
                stored.update({rise: q, fall: q, len(moves) + 1: after})
                name = f"{data if pin == clock else clock}{other}_Q{q}_{last}"
                measures.append((pin, name, rise, fall))
            at = [0.1 * NS + k * span for k in range(len(moves) + 2)]
            events = {clock: [(0.0, 0)], data: [(0.0, 0)]}
            for k, (p, level) in enumerate(moves, start=1):
                events[p].append((at[k], level))
            cases.append((events, [(p, n, at[i], at[j]) for p, n, i, j in measures], span,
                          {at[k]: level for k, level in stored.items()}, at[-1]))
        return cases, r

    def run(self):
        cases, r = self.cases()
        ins = [p for p, d in self.cell.pins.items() if d != "output"]
        outs = [p for p, d in self.cell.pins.items() if d == "output"]
        body = [self.bench.instance(), *self.bench.supplies(),
                *[f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in ins],
                *[f"cl_{p.lower()} {p.lower()} 0 {self.grid.loads[0] * PF:.6e}" for p in outs]]
        control = []
        for k, (events, measures, span, stored, stop) in enumerate(cases):
            for p in ins:
                steps = events.get(p, [(0.0, 0)])
                start = steps[0][1] if steps[0][0] == 0.0 else 0
                control.append(f"alter @v{p.lower()}[pwl] = "
                               f"{vector(np.ravel(ramp_points([s for s in steps if s[0] > 0], self.vdd, r, start)))}")
            control.append(self.tran(stop, r))
            for m, (pin, _state, t_rise, t_fall) in enumerate(measures):
                control += [f"meas tran qr_{k}_{m} integ i(v{pin.lower()}) from={t_rise:.6e} to={t_rise + span:.6e}",
                            f"meas tran qf_{k}_{m} integ i(v{pin.lower()}) from={t_fall:.6e} to={t_fall + span:.6e}"]
            control += [*[f"meas tran s{k}_{n} find v(q) at={t:.6e}" for n, t in enumerate(stored)], "destroy all"]
        log = self.simulate(body, control)
        self.transients = len(cases)
        found = {}
        for k, (_events, measures, _span, stored, _stop) in enumerate(cases):
            v = self.values(log, [f"s{k}_{n}" for n in range(len(stored))])
            for n, (t, level) in enumerate(stored.items()):
                self.check_level(v[f"s{k}_{n}"], level, f"stored Q at {t / NS:.2f} ns of transient {k}")
            for m, (pin, state, _rise, _fall) in enumerate(measures):
                v = self.values(log, [f"qr_{k}_{m}", f"qf_{k}_{m}"])
                # a source feeding charge into the pin reads negative
                rise, fall = -v[f"qr_{k}_{m}"] / self.vdd, v[f"qf_{k}_{m}"] / self.vdd
                if rise <= 0 or fall <= 0:
                    raise self.fail(f"pin {pin} in state {state}: charge {rise:.3e} F rising, {fall:.3e} F falling")
                found.setdefault(pin, {})[state] = (rise / PF, fall / PF)
        pins = {}
        for pin, states in found.items():
            rise = largest({s: v[0] for s, v in states.items()})
            fall = largest({s: v[1] for s, v in states.items()})
            pins[pin] = {"rise": rise, "fall": fall, "states": states}
        return pins


def largest_state(values):
    """The state of the greatest value of {state: value}; the first of equal ones."""
    if not values:
        raise ValueError("no state to choose from")
    best = None
    for state, value in values.items():
        if best is None or value > values[best]:
            best = state
    return best


def largest(values):
    """The greatest value of {state: value}."""
    return values[largest_state(values)]


class Leakage(Job):
    """Supply power at a DC operating point in every input state, and for a
    flop in both stored values; a transient first finds each copy's nodes."""

    kind = "leakage"

    def __init__(self, bench, grid, folder, cell):
        self.cell = cell
        super().__init__(bench, grid, folder)

    @property
    def planned(self):
        return 0 if self.cell.sequential is None else 1

    def states(self):
        ins = sorted(p for p, d in self.cell.pins.items() if d != "output")
        if self.cell.sequential is None:
            return [dict(zip(ins, combo)) for combo in itertools.product((0, 1), repeat=len(ins))]
        clock, data = self.cell.sequential["clock"], self.cell.sequential["data"]
        return [{clock: c, data: d, "Q": q} for c, d, q in itertools.product((0, 1), repeat=3)]

    def inner_nets(self):
        text = self.bench.netlist.read_text()
        nets = set()
        for line in text.splitlines():
            if line[:1].upper() in ("X", "M"):
                nets.update(line.split()[1:5])
        return sorted(n for n in nets if n not in self.bench.ports or n in self.cell.pins
                      and self.cell.pins[n] == "output")

    def copies(self, states, sources):
        body = []
        for k, state in enumerate(states):
            body.append(self.bench.instance(f"xdut{k}", f"_{k}"))
            body += self.bench.supplies(f"_{k}")
            body += sources(k, state)
        return body

    def run(self):
        states = self.states()
        ins = sorted(p for p, d in self.cell.pins.items() if d != "output")
        nodeset = []
        if self.cell.sequential is not None:
            nodeset = self.settle_states(states, ins)
        body = self.copies(states, lambda k, s: [f"v{p.lower()}_{k} {p.lower()}_{k} 0 dc {s[p] * self.vdd:g}"
                                                 for p in ins])
        control = ["op"]
        for k in range(len(states)):
            control += [f"let lk{k} = i(vvpwr_{k}) + i(vvpb_{k})", f"print lk{k}"]
        log = self.simulate(body + nodeset, control, tag="op")
        v = self.values(log, [f"lk{k}" for k in range(len(states))])
        watts = [-self.vdd * v[f"lk{k}"] for k in range(len(states))]
        if any(w <= 0 for w in watts):
            raise self.fail(f"a state draws no power from the supplies: {watts}")
        return {"states": states, "watts": watts}

    def settle_states(self, states, ins):
        """Drive each flop copy into its state and read its nodes for .nodeset."""
        clock, data = self.cell.sequential["clock"], self.cell.sequential["data"]
        r = ramp(self.grid.slews[0])
        t = [0.1 * NS + k * 2 * NS for k in range(5)]

        def sources(k, s):
            q, c, d = s["Q"], s[clock], s[data]
            clk = [(t[0], 1), (t[1], 0)] + ([(t[2], 1)] if c else [])
            dd = [(t[3], d)]
            return [f"v{clock.lower()}_{k} {clock.lower()}_{k} 0 pwl({' '.join(f'{x:.6e}' for x in np.ravel(ramp_points(clk, self.vdd, r, 0)))})",
                    f"v{data.lower()}_{k} {data.lower()}_{k} 0 pwl({' '.join(f'{x:.6e}' for x in np.ravel(ramp_points(dd, self.vdd, r, q)))})"]

        nets = self.inner_nets()
        control = [self.tran(t[4], r)]
        names = []
        for k in range(len(states)):
            for n in nets:
                name = f"n{k}_{len(names)}"
                control.append(f"meas tran {name} find v(xdut{k}.{n.lower()}) at={t[4]:.6e}"
                               if n not in self.bench.ports else
                               f"meas tran {name} find v({n.lower()}_{k}) at={t[4]:.6e}")
                names.append((name, k, n))
        log = self.simulate(self.copies(states, sources), control, tag="settle")
        self.transients = 1
        v = self.values(log, [n for n, *_ in names])
        lines = []
        for name, k, n in names:
            node = f"xdut{k}.{n.lower()}" if n not in self.bench.ports else f"{n.lower()}_{k}"
            lines.append(f".nodeset v({node})={v[name]:.4f}")
        for k, s in enumerate(states):
            q = v[next(name for name, kk, n in names if kk == k and n == "Q")]
            self.check_level(q, s["Q"], f"stored Q of state {k}")
        return lines
