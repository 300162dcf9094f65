"""Cycle energy against the Liberty"""
import concurrent.futures as futures

from uvera.char import libparse, ngspice
from uvera.char.deck import Bench
from uvera.char.grid import grid as kit_grid
from uvera.char.jobs import NS, PF, FlopJob, ramp

PERIOD = 4 * NS
WARM = 3
# D moves this share of a period after the CLK edge that opens its phase
LAG = 0.1
# the specification's 5%, with a floor for a held cycle near zero
SHARE, FLOOR = 0.05, 1e-15
# Q's load: the delay tables' third index (3.43 fF at tt, 4.42 fF at ss)
LOAD = 2
LIBRARY = "build/views/lib/uvera__{corner}.lib"
# D changes once and holds in the high or the low phase; or changes every cycle
RUNS = ("once_high", "once_low", "every_high", "every_low")
TOGGLES = 8
FJ = 1e-15


class CycleError(RuntimeError):
    pass


def error(liberty, simulated):
    """Share of the tolerance a Liberty sum uses; above 1 it fails."""
    return abs(liberty - simulated) / max(SHARE * abs(simulated), FLOOR)


class Cycles(FlopJob):
    """The cell's supply energy in windows of whole cycles, CLK and D from
    ideal sources at the smallest slew and Q on the LOAD index. A once run
    holds Q at 0 for two cycles, lets D rise once and holds two cycles, then
    lets it fall once: four windows of two cycles each, held0, rise, held1
    and fall. An every run toggles D each cycle: one window of TOGGLES."""

    planned = 1

    def __init__(self, bench, grid, folder, run):
        if run not in RUNS:
            raise ValueError(f"no run {run}")
        self.run_name = run
        super().__init__(bench, grid, folder)

    @property
    def name(self):
        return self.run_name

    def plan(self):
        """CLK and D events, {window: (start, end, cycles)}, and {time: Q}
        expected a quarter period before chosen CLK rises."""
        every = self.run_name.startswith("every")
        shift = LAG * PERIOD + (0 if self.run_name.endswith("high") else PERIOD / 2)
        count = WARM + (TOGGLES if every else 8) + 1
        rises = [0.5 * NS + k * PERIOD for k in range(count)]
        clk = [e for t in rises[:-1] for e in ((t, 1), (t + PERIOD / 2, 0))]
        edge = lambda k: rises[k] - PERIOD / 4
        if every:
            # D toggles after each rise from the warm-up's last; Q follows a rise later
            d = [(rises[k] + shift, (k - WARM + 2) % 2) for k in range(WARM - 1, count - 2)]
            windows = {"every": (edge(WARM), edge(count - 1), TOGGLES)}
            expect = {edge(k): (k - WARM) % 2 for k in range(WARM, count)}
        else:
            up, down = WARM + 2, WARM + 6
            d = [(rises[up] + shift, 1), (rises[down] + shift, 0)]
            windows = {"held0": (edge(WARM), edge(up), 2), "rise": (edge(up), edge(up + 2), 2),
                       "held1": (edge(up + 2), edge(down), 2), "fall": (edge(down), edge(down + 2), 2)}
            expect = {edge(WARM): 0, edge(up + 1): 0, edge(up + 2): 1, edge(down + 1): 1, edge(down + 2): 0}
        return clk, d, windows, expect

    def run(self):
        r = ramp(self.grid.slews[0])
        clk, d, windows, expect = self.plan()
        load = self.grid.loads[LOAD]
        stop = max(end for _start, end, _n in windows.values())
        control = [f"alter cl_q = {load * PF:.6e}", self.pwl("clk", clk, r), self.pwl("d", d, r), self.tran(stop, r)]
        for name, (start, end, _n) in windows.items():
            control += self.bench.energy(f"e{name}", start, end)
        control += [f"meas tran q{k} find v(q) at={t:.6e}" for k, t in enumerate(expect)]
        log = self.simulate(self.body(load), control)
        self.transients = 1
        v = self.values(log, [f"e{n}_{s}" for n in windows for s in "pb"] + [f"q{k}" for k in range(len(expect))])
        for k, (t, level) in enumerate(expect.items()):
            self.check_level(v[f"q{k}"], level, f"Q at {t / NS:.2f} ns of {self.run_name}")
        return {name: self.bench.joules(v, f"e{name}") for name in windows}


def power_group(pin, related=None):
    """The one internal_power group of a pin with that related pin."""
    found = [g for g in pin.find("internal_power") if g.attrs.get("related_pin") == related]
    if len(found) != 1:
        raise libparse.LibertyError(f"pin {pin.name}: {len(found)} internal_power groups related to {related}")
    return found[0]


def phase_group(pin, high):
    """The one internal_power group of an input that holds while CLK is high
    (`when` CLK) or low (`when` !CLK); a group with no `when` holds in both."""
    found = []
    for group in pin.find("internal_power"):
        when = group.attrs.get("when")
        if when not in (None, "CLK", "!CLK"):
            raise libparse.LibertyError(f"pin {pin.name}: internal_power when {when!r} is not CLK or !CLK")
        if when is None or (when == "CLK") == high:
            found.append(group)
    if len(found) != 1:
        raise libparse.LibertyError(f"pin {pin.name}: {len(found)} internal_power groups hold with CLK "
                                    f"{'high' if high else 'low'}")
    return found[0]


def liberty_sums(path, cell, corner):
    """Joules a power tool sums from the Liberty: a held cycle, and what one
    change of D and Q adds with D moving in the high and in the low phase,
    the mean of the two senses."""
    g = kit_grid(cell, corner)
    vdd = ngspice.corner(corner)[2]
    try:
        group = libparse.read_cell(path, cell)
    except libparse.LibertyError as e:
        raise CycleError(str(e)) from None
    try:
        clk = power_group(group.one("pin", "CLK"))
        q = power_group(group.one("pin", "Q"), "CLK")
        edge = lambda p, way: p.one(f"{way}_power").numbers("values")[0] * PF
        width = len(g.loads)
        arc = lambda way: q.one(f"{way}_power").numbers("values")[LOAD] * PF
        if len(q.one("rise_power").numbers("values")) != width * len(g.slews):
            raise libparse.LibertyError("Q's power table is not the delay grid")
        leak = float(group.attrs["cell_leakage_power"]) * 1e-9 * PERIOD
        sums = {"held": edge(clk, "rise") + edge(clk, "fall") + leak}
        for phase in ("high", "low"):
            d = phase_group(group.one("pin", "D"), phase == "high")
            sums[f"change_{phase}"] = ((edge(d, "rise") + edge(d, "fall")) / 2 + (arc("rise") + arc("fall")) / 2
                                       + g.loads[LOAD] * PF * vdd ** 2 / 2)
    except (libparse.LibertyError, KeyError, ValueError) as e:
        raise CycleError(f"{path}: {cell}: {e}") from None
    return sums


def phase(run):
    """The CLK phase a run moves D in: high or low."""
    return run.rsplit("_", 1)[1]


def compare(runs, sums):
    """Figures of the runs against the Liberty: a held cycle (the mean of Q
    at 0 and at 1), two cycles with one change of D and Q in each phase (the
    mean of the two senses), and a cycle of D changing every cycle."""
    held = sums["held"]
    out = []
    once = {k: v for k, v in runs.items() if k.startswith("once")}
    if set(runs) != set(RUNS):
        raise CycleError(f"runs {sorted(runs)} are not {list(RUNS)}")
    cycles = [w["held0"] / 2 for w in once.values()] + [w["held1"] / 2 for w in once.values()]
    out.append(("held", sum(cycles) / len(cycles), held, True))
    for name, w in once.items():
        out.append((f"{name}_change", (w["rise"] + w["fall"]) / 2, 2 * held + sums[f"change_{phase(name)}"], True))
    for name in ("every_high", "every_low"):
        out.append((name, runs[name]["every"] / TOGGLES, held + sums[f"change_{phase(name)}"], False))
    return [{"name": n, "simulated": s, "liberty": g, "error": error(g, s), "gated": gated} for n, s, g, gated in out]


def figures(cell, netlist, corner, folder, liberty, header=None, workers=None, log=print):
    """Every case simulated and set against the Liberty's sum."""
    bench = Bench.with_header(cell, netlist, corner, header)
    grid = kit_grid(cell, corner)
    sums = liberty_sums(liberty, cell, corner)
    todo = [Cycles(bench, grid, folder, run) for run in RUNS]
    with futures.ThreadPoolExecutor(workers or ngspice.cores()) as pool:
        results = list(pool.map(lambda job: job.run(), todo))
    runs = {job.run_name: result for job, result in zip(todo, results)}
    for name, windows in runs.items():
        log(f"uvera cycle: {cell} {corner} {name}: " + ", ".join(f"{w} {e / FJ:.2f} fJ" for w, e in windows.items()))
    found = compare(runs, sums)
    for f in found:
        log(f"uvera cycle: {cell} {corner} {f['name']}: {f['simulated'] / FJ:.2f} fJ against {f['liberty'] / FJ:.2f} fJ "
            f"from the Liberty, {f['error']:.3f} of the tolerance{'' if f['gated'] else ' (a score)'}")
    return runs, found


def report(result):
    """name = number lines for signoff from figures(): each window, each
    figure, and the worst share of the tolerance among the gated figures."""
    runs, found = result
    gated = [f for f in found if f["gated"]]
    if not gated:
        raise CycleError("nothing compared")
    lines = [f"{run}_{w}_fj = {e / FJ:.3f}" for run, windows in runs.items() for w, e in windows.items()]
    for f in found:
        lines += [f"{f['name']}_fj = {f['simulated'] / FJ:.3f}", f"{f['name']}_lib_fj = {f['liberty'] / FJ:.3f}",
                  f"{f['name']}_error = {f['error']:.4f}"]
    worst = max(gated, key=lambda f: f["error"])
    lines.append(f"worst_error = {worst['error']:.4f}")
    return lines
