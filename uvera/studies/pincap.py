"""Flop pin capacitance in every state"""
import concurrent.futures as futures
import itertools

from uvera.char import jobs, libparse, ngspice
from uvera.char.deck import Bench
from uvera.char.grid import grid as kit_grid
from uvera.char.jobs import NS, PF, FlopJob, ramp

# each step settles this long before the next
SETTLE = {"tt": 3 * NS, "ss": 6 * NS}
# a charge integrated over half the window may differ by this share
SETTLED = 0.01
# the specification's tolerance on a re-simulated figure
SHARE = 0.05
LIBRARY = "build/views/lib/uvera__{corner}.lib"
PINS = ("CLK", "D")
# the other input, the stored Q, and whether the CLK rise that stored it moved Q
STATES = tuple(itertools.product((0, 1), (0, 1), ("moved", "held")))


class PinCapError(RuntimeError):
    pass


def error(liberty, simulated):
    """Share of the 5% tolerance a Liberty capacitance uses; above 1 it fails."""
    if simulated <= 0:
        raise PinCapError(f"simulated capacitance {simulated} is not positive")
    return abs(liberty - simulated) / (SHARE * simulated)


def state_name(pin, other, q, last):
    """CLK's state is D and Q, D's is CLK and Q: D1_Q0_held, CLK0_Q1_moved."""
    return f"{'D' if pin == 'CLK' else 'CLK'}{other}_Q{q}_{last}"


class StateCharge(FlopJob):
    """Charge into CLK or D over one rising and one falling ramp, with the
    other input and the stored Q held in one state, after a CLK rise that
    moved Q or held it; Q on the smallest load."""

    planned = 1

    def __init__(self, bench, grid, folder, pin, other, q, last):
        if pin not in PINS or (other, q, last) not in STATES:
            raise ValueError(f"no state {pin} {other} {q} {last}")
        self.pin, self.other, self.q, self.last = pin, other, q, last
        super().__init__(bench, grid, folder)
        self.span = SETTLE[bench.process]

    @property
    def name(self):
        return f"{self.pin}_{state_name(self.pin, self.other, self.q, self.last)}"

    def plan(self):
        """CLK and D events, the measured edges {rise, fall: time} and the
        stored Q expected at each check time."""
        t = [0.1 * NS + k * self.span for k in range(9)]
        q = self.q
        # store q at the second CLK rise, which moves Q or holds it
        first = q if self.last == "held" else 1 - q
        d, clk = [(0.0, first), (t[2], q)], [(t[1], 1), (t[2], 0), (t[3], 1)]
        if self.pin == "CLK":
            # D moves to its state while CLK is high; the next rise stores it
            d.append((t[4], self.other))
            clk += [(t[5], 0), (t[6], 1)]
            edges = {"fall": t[5], "rise": t[6]}
            checks = {t[2]: first, t[4]: q, t[5]: q, t[6]: q, t[7]: self.other}
            stop = t[7]
        else:
            if self.other == 0:
                clk.append((t[4], 0))
            # D leaves q for 0, then rises and falls
            d += [(t[5], 0), (t[6], 1), (t[7], 0)]
            edges = {"rise": t[6], "fall": t[7]}
            checks = {t[2]: first, t[4]: q, t[6]: q, t[7]: q, t[8]: q}
            stop = t[8]
        return d, clk, edges, checks, stop

    def run(self):
        r = ramp(self.grid.slews[0])
        d, clk, edges, checks, stop = self.plan()
        source = f"v{self.pin.lower()}"
        control = [self.pwl("d", d[1:], r, start=d[0][1]), self.pwl("clk", clk, r), self.tran(stop, r)]
        for edge, t0 in edges.items():
            control += [f"meas tran c{edge} integ i({source}) from={t0:.6e} to={t0 + self.span:.6e}",
                        f"meas tran h{edge} integ i({source}) from={t0:.6e} to={t0 + self.span / 2:.6e}"]
        for k, at in enumerate(checks):
            control.append(f"meas tran q{k} find v(q) at={at:.6e}")
        log = self.simulate(self.body(self.grid.loads[0]), control)
        self.transients = 1
        v = self.values(log, [f"{c}{e}" for e in edges for c in "ch"] + [f"q{k}" for k in range(len(checks))])
        for k, (at, level) in enumerate(checks.items()):
            self.check_level(v[f"q{k}"], level, f"Q at {at / NS:.2f} ns")
        found = {}
        for edge in edges:
            # a source feeding charge into the pin reads negative
            sign = -1 if edge == "rise" else 1
            whole, half = sign * v[f"c{edge}"] / self.vdd, sign * v[f"h{edge}"] / self.vdd
            if whole <= 0 or abs(whole - half) > SETTLED * whole:
                raise self.fail(f"{edge}: charge over swing {whole / PF * 1e3:.3f} fF over {self.span / NS:g} ns, "
                                f"{half / PF * 1e3:.3f} fF over half of it: not settled or not positive")
            found[edge] = whole
        return found


def liberty_values(path, cell):
    """{pin: {rise, fall, capacitance}} in farads, from one cell of a Liberty."""
    try:
        group = libparse.read_cell(path, cell)
    except libparse.LibertyError as e:
        raise PinCapError(str(e)) from None
    try:
        found = {}
        for pin in PINS:
            attrs = group.one("pin", pin).attrs
            found[pin] = {k: float(attrs[f"{k}_capacitance" if k != "capacitance" else k]) * PF
                          for k in ("rise", "fall", "capacitance")}
    except (libparse.LibertyError, KeyError, ValueError) as e:
        raise PinCapError(f"{path}: {cell}: {e!r}") from None
    return found


def compare(states, liberty):
    """Each pin's Liberty rise, fall and mean capacitance against the largest
    rise and fall of its states: [{pin, what, state, simulated, liberty, error}]."""
    out = []
    for pin in PINS:
        if pin not in states or set(states[pin]) != {state_name(pin, *s) for s in STATES}:
            raise PinCapError(f"{pin}: states {sorted(states.get(pin, {}))} are not all eight")
        picks = {}
        for edge in ("rise", "fall"):
            values = {s: v[edge] for s, v in states[pin].items()}
            best = jobs.largest_state(values)
            picks[edge] = best, values[best]
        mean = (picks["rise"][1] + picks["fall"][1]) / 2
        for what, state, value in (("rise", *picks["rise"]), ("fall", *picks["fall"]),
                                   ("capacitance", "mean", mean)):
            given = liberty[pin][what]
            out.append({"pin": pin, "what": what, "state": state, "simulated": value, "liberty": given,
                        "error": error(given, value)})
    return out


def figures(cell, netlist, corner, folder, liberty, header=None, workers=None, log=print):
    """Every pin and state simulated, and each pin set against the Liberty."""
    bench = Bench.with_header(cell, netlist, corner, header)
    grid = kit_grid(cell, corner)
    lib = liberty_values(liberty, cell)
    todo = [StateCharge(bench, grid, folder, pin, *s) for pin in PINS for s in STATES]
    with futures.ThreadPoolExecutor(workers or ngspice.cores()) as pool:
        results = list(pool.map(lambda job: job.run(), todo))
    states = {}
    for job, result in zip(todo, results):
        states.setdefault(job.pin, {})[state_name(job.pin, job.other, job.q, job.last)] = result
        log(f"uvera pincap: {cell} {corner} {job.name}: {result['rise'] / PF * 1e3:.3f} fF rising, "
            f"{result['fall'] / PF * 1e3:.3f} fF falling")
    found = compare(states, lib)
    for f in found:
        log(f"uvera pincap: {cell} {corner} {f['pin']} {f['what']}: {f['liberty'] / PF * 1e3:.3f} fF in the Liberty "
            f"against {f['simulated'] / PF * 1e3:.3f} fF ({f['state']}), {f['error']:.3f} of the tolerance")
    return states, found


def report(result):
    """name = number lines for signoff from figures(): every state, each
    comparison, the worst."""
    states, found = result
    if not found:
        raise PinCapError("nothing compared")
    lines = []
    for pin, by_state in states.items():
        for state, edges in by_state.items():
            lines += [f"{pin}_{state}_{edge}_ff = {edges[edge] / PF * 1e3:.4f}" for edge in ("rise", "fall")]
    for f in found:
        name = f"{f['pin']}_{f['what']}"
        lines += [f"{name}_ff = {f['simulated'] / PF * 1e3:.4f}", f"{name}_lib_ff = {f['liberty'] / PF * 1e3:.4f}",
                  f"{name}_error = {f['error']:.4f}"]
    worst = max(found, key=lambda f: f["error"])
    lines.append(f"worst_error = {worst['error']:.4f}")
    return lines
