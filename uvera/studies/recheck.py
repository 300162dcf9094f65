"""Constraints searched again in unhurried frames"""
import concurrent.futures as futures
import math

from uvera.char import jobs, libparse, ngspice, search
from uvera.char.deck import Bench
from uvera.char.grid import grid as kit_grid
from uvera.char.jobs import DELAY, FIRST, NS, PF, pulse_delays, pulse_measures, pulse_plan, ramp, within

# D settled and the clock held this long before each measured edge
LONG = {"tt": 3 * NS, "ss": 6 * NS}
# the reference may move this share when its frame is doubled
STABLE = 0.01
# the specification's tolerance on a re-simulated figure: 5% or 2 ps
SHARE, FLOOR = 0.05, 2e-12
RESOLUTION = 0.5e-12
LIBRARY = "build/views/lib/uvera__{corner}.lib"
FIGURES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
           ("pulse", "high"), ("pulse", "low"))


class RecheckError(RuntimeError):
    pass


def tolerance(value):
    """What a Liberty figure may differ from its re-simulation by, in seconds."""
    return max(FLOOR, SHARE * abs(value))


def error(liberty, simulated):
    """Share of the tolerance a Liberty figure uses; above 1 it fails."""
    return abs(liberty - simulated) / tolerance(simulated)


class Unhurried(jobs.FlopJob):
    """One setup, hold or least pulse at the smallest CLK and D slews, Q on
    the smallest load, searched against a reference whose D and clock phase
    settle for LONG; the reference is run again in a frame twice as long."""

    def __init__(self, bench, grid, folder, check, edge):
        if (check, edge) not in FIGURES:
            raise ValueError(f"no constraint {check} {edge}")
        self.check, self.edge = check, edge
        super().__init__(bench, grid, folder)
        self.long = LONG[bench.process]

    @property
    def name(self):
        return f"{self.check}_{self.edge}"

    def window(self, long):
        """(bottom, top) of the search in s; the top is the reference."""
        if self.check == "setup":
            return -long / 4, long
        if self.check == "hold":
            return -long / 2, long / 2
        return 2 * ramp(self.grid.clock_slews[0]), long

    def halvings(self):
        bottom, top = self.window(self.long)
        return math.ceil(math.log2((top - bottom) / RESOLUTION))

    @property
    def planned(self):
        return 2 + search.most(self.halvings(), top_passed=True)

    def data_step(self, long):
        """Transient lines of a setup or hold run at the current s."""
        r, rd = ramp(self.grid.clock_slews[0]), ramp(self.grid.data_slews[0])
        new = 1 if self.edge == "rise" else 0
        v = new if self.check == "setup" else 1 - new
        vdd, vh = self.vdd, DELAY * self.vdd
        t0 = 0.1 * NS
        fa = t0 + long
        tb = fa + 1.5 * long
        clk50 = tb + r / 2
        stop = tb + long
        if self.check == "setup":
            # D moves to v with its 50% point s before the edge
            base = [0, (1 - v) * vdd, 1, (1 - v) * vdd, 2, v * vdd]
            times = [f"let pw[2] = {clk50 - rd / 2:.9e} - s", f"let pw[4] = pw[2] + {rd:.9e}"]
        else:
            # D holds v from LONG before the edge and leaves it s after
            early = clk50 - long - rd / 2
            base = [0, (1 - v) * vdd, early, (1 - v) * vdd, early + rd, v * vdd,
                    3, v * vdd, 4, (1 - v) * vdd]
            times = [f"let pw[6] = {clk50 - rd / 2:.9e} + s", f"let pw[8] = pw[6] + {rd:.9e}"]
        sense = "rise" if v else "fall"
        return [self.pwl("clk", [(t0, 1), (fa, 0), (tb, 1)], r),
                f"compose pw values {' '.join(f'{x:.9e}' for x in base)}", *times,
                "alter @vd[pwl] = pw", self.tran(stop, min(r, rd)),
                "let mtq = 1", f"meas tran mtq when v(q)={vh:g} {sense}=1 td={tb:.6e}",
                "let mqe = -1", f"meas tran mqe find v(q) at={stop:.6e}",
                f"let tcq = mtq - {clk50:.9e}", "let d1 = tcq",
                f"let ok = {within(['d1'])} and (abs(mqe - {v * vdd:g}) lt {0.1 * vdd:g})",
                "destroy all"]

    def pulse_plan(self, long):
        """jobs.pulse_plan in this bench's frames: D moves half a LONG after
        the latest end of a pulse and settles a LONG before the next."""
        return pulse_plan(self.level, ramp(self.grid.clock_slews[0]), self.window(long)[1], long / 2, long)

    def pulse_step(self, long):
        """Transient lines of a run whose measured pulses are s wide."""
        r, rd = ramp(self.grid.clock_slews[0]), ramp(self.grid.data_slews[0])
        vdd = self.vdd
        top = self.window(long)[1]
        pulses, d, stop = self.pulse_plan(long)
        rest, away = (vdd, 0) if self.level == "low" else (0, vdd)
        points = ["0", "0"] + ([f"{FIRST:.9e}", "0", f"{FIRST + r:.9e}", f"{vdd:g}"] if self.level == "low" else [])
        for start, measured, _value in pulses:
            width = "s" if measured else f"{top:.9e}"
            points += [f"{start:.9e}", f"{rest:g}", f"{start + r:.9e}", f"{away:g}",
                       f"{start:.9e} + {width}", f"{away:g}", f"{start + r:.9e} + {width}", f"{rest:g}"]
        # read Q where D may next move
        settled = [start + top + r + long / 2 for start, measured, _v in pulses if measured]
        return [f"compose clkpw values {' '.join('0' for _ in points)}",
                *[f"let clkpw[{k}] = {p}" for k, p in enumerate(points)],
                "alter @vclk[pwl] = clkpw", self.pwl("d", d, rd), self.tran(stop, r),
                *pulse_measures(pulses, settled, self.level, r, vdd), "destroy all"]

    @property
    def delays(self):
        """The delays a run sets: one CLK->Q, or one a measured pulse."""
        return pulse_delays() if self.check == "pulse" else ["d1"]

    @property
    def level(self):
        return self.edge

    def step(self, long):
        return self.pulse_step(long) if self.check == "pulse" else self.data_step(long)

    def run(self):
        tag = self.name
        bottom, top = self.window(self.long)
        steps = self.halvings()
        long_top = self.window(2 * self.long)[1]
        delays = self.delays
        init = tuple(f"let tref{d[1:]} = 1" for d in delays)
        control = [f"alter cl_q = {self.grid.loads[0] * PF:.6e}",
                   *self.doubled(tag, long_top, self.step(2 * self.long), delays, init),
                   *search.reference(tag, f"{top:.9e}", self.step(self.long), init=init,
                                     keep=tuple(f"let tref{d[1:]} = {d}" for d in delays),
                                     judge=(f"let ok = ok and {within(delays)}",)),
                   *search.frame_record(tag, delays),
                   *search.halve(tag, (f"{bottom:.9e}", f"{top:.9e}"), steps, self.step(self.long), top_passed=True)]
        log = self.simulate(self.body(self.grid.loads[0]), search.declare(search.KEPT) + control,
                            may_fail=("mtq", *(f"mt{d[1:]}" for d in delays)))
        try:
            search.read_reference(log, f"{tag}_double")
            at, ref = search.read_reference(log, tag)
            value, _width, ran = search.read(log, tag, steps, width=(top - bottom) / PF, top=ref, after=at)
        except search.SearchError as e:
            raise self.fail(str(e)) from None
        self.transients = 2 + ran
        self.check_runs(log)
        try:
            short = search.read_frame(log, tag)
            moved = unmoved(short, search.read_frame(log, f"{tag}_double"))
        except (search.SearchError, RecheckError) as e:
            raise self.fail(str(e)) from None
        return {"value_s": value * PF, "reference_ps": short, "moved": moved}


def unmoved(short, double):
    """The largest share by which the doubled frame moves a reference delay;
    more than STABLE fails."""
    moved = max(abs(a - b) / b for a, b in zip(short, double))
    if moved > STABLE:
        raise RecheckError(f"doubling the frame moves the reference CLK->Q by {100 * moved:.2f}%, "
                           f"more than {100 * STABLE:g}% ({short} ps against {double} ps)")
    return moved


def liberty_values(path, cell):
    """{(check, edge): seconds} of one cell's constraints at the smallest CLK and D slews."""
    try:
        group = libparse.read_cell(path, cell)
        found = {}
        for pin in group.find("pin"):
            for timing in pin.find("timing"):
                kind = timing.attrs.get("timing_type")
                if kind in ("setup_rising", "hold_rising"):
                    for edge in ("rise", "fall"):
                        found[kind.split("_")[0], edge] = timing.one(f"{edge}_constraint").numbers("values")[0]
                elif kind == "min_pulse_width":
                    found["pulse", "high"] = timing.one("rise_constraint").numbers("values")[0]
                    found["pulse", "low"] = timing.one("fall_constraint").numbers("values")[0]
    except libparse.LibertyError as e:
        raise RecheckError(str(e)) from None
    missing = [f"{c} {e}" for c, e in FIGURES if (c, e) not in found]
    if missing:
        raise RecheckError(f"{path}: {cell} has no {', '.join(missing)}")
    return {k: v * NS for k, v in found.items()}


def figures(cell, netlist, corner, folder, liberty, header=None, workers=None, log=print):
    """Every figure of FIGURES re-simulated and set against the Liberty."""
    bench = Bench.with_header(cell, netlist, corner, header)
    grid = kit_grid(cell, corner)
    lib = liberty_values(liberty, cell)
    todo = [Unhurried(bench, grid, folder, c, e) for c, e in FIGURES]
    with futures.ThreadPoolExecutor(workers or ngspice.cores()) as pool:
        results = list(pool.map(lambda job: job.run(), todo))
    out = []
    for job, result in zip(todo, results):
        simulated, given = result["value_s"], lib[job.check, job.edge]
        out.append({"name": job.name, "simulated_s": simulated, "liberty_s": given,
                    "error": error(given, simulated), "moved": result["moved"]})
        log(f"uvera recheck: {cell} {corner} {job.name}: {simulated / PF:.1f} ps against "
            f"{given / PF:.1f} ps in the Liberty, reference moved {100 * result['moved']:.2f}% in a doubled frame")
    return out


def report(found):
    """name = number lines for signoff: each figure, and the worst share of the tolerance."""
    lines = []
    for f in found:
        lines += [f"{f['name']}_ps = {f['simulated_s'] / PF:.2f}",
                  f"{f['name']}_lib_ps = {f['liberty_s'] / PF:.2f}",
                  f"{f['name']}_error = {f['error']:.4f}"]
    worst = max(found, key=lambda f: f["error"])
    lines.append(f"worst_error = {worst['error']:.4f}")
    return lines
