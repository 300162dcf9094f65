"""Characterisation decks"""
import pathlib
import re

from uvera.cells import power_up
from uvera.char import ngspice

# signoff's own transient options
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=6e-10"
SUPPLIES = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}


class CharError(RuntimeError):
    """A failure of one job, named by cell, corner and job."""

    def __init__(self, cell, corner, job, message):
        super().__init__(cell, corner, job, message)
        self.cell, self.corner, self.job, self.message = cell, corner, job, message

    def __str__(self):
        return f"{self.cell} at {self.corner}, job {self.job}: {self.message}"


def subckt_ports(path, cell):
    """Port names of `cell` in an extracted netlist, in its order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimError(f"netlist missing: {path}")
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ngspice.SimError(f"{path}: no .subckt {cell}")
    ports = m.group(1).split()
    if not re.search(r"^\.ends\b", text[m.end():], re.M | re.I):
        raise ngspice.SimError(f"{path}: .subckt {cell} has no .ends")
    if any("=" in p for p in ports) or not set(SUPPLIES) <= set(ports):
        raise ngspice.SimError(f"{path}: ports of {cell} are garbled: {' '.join(ports)}")
    if not re.search(r"^[XM]\S*\s", text[m.end():], re.M | re.I):
        raise ngspice.SimError(f"{path}: {cell} holds no device")
    return ports


def vector(points):
    """An ngspice vector literal of numbers."""
    return "[ " + " ".join(f"{v:.6e}" for v in points) + " ]"


def ramp_points(events, vdd, ramp, start):
    """PWL (time, volt) pairs from (time, level) steps, each ramping over `ramp` s.

    A step whose ramp would overrun the next one is cut into a triangle with
    the same slopes, so the 50% times stay those of full ramps, as a short
    pulse from a slow driver has them."""
    points = [(0.0, start * vdd)]
    level, cut = start, None
    steps = list(events)
    for k, (t, new) in enumerate(steps):
        if new == level and cut is None:
            continue
        if t < points[-1][0] - 1e-18 and cut is None:
            raise ValueError(f"step at {t:.4e} s comes before {points[-1][0]:.4e} s")
        nxt = steps[k + 1][0] if k + 1 < len(steps) else None
        if cut is None:
            points.append((t, level * vdd))
        end = t + ramp
        if nxt is not None and end > nxt and steps[k + 1][1] != new:
            # turn at the meeting point of this ramp and the next
            peak = (t + nxt + ramp) / 2
            frac = (peak - t) / ramp
            points.append((peak, (level + (new - level) * frac) * vdd))
            cut = peak
        else:
            points.append((end, new * vdd))
            cut = None
        level = new
    return points


class Bench:
    """One cell from its extracted netlist, with supplies, sources and loads."""

    @classmethod
    def with_header(cls, cell, netlist, corner, header=None):
        """A bench whose model lines are `header` where one is given (signoff's own)."""
        bench = cls(cell, netlist, corner)
        if header is not None:
            bench.header = header
        return bench

    def __init__(self, cell, netlist, corner):
        self.cell = cell
        self.netlist = pathlib.Path(netlist).resolve()
        self.corner = corner
        self.process, self.temp, self.vdd = ngspice.corner(corner)
        self.ports = subckt_ports(self.netlist, cell)
        self.devices = len(re.findall(r"^[XM]\S*\s", self.netlist.read_text(), re.M | re.I))
        self.header = ngspice.model_lines(corner)

    def instance(self, name="xdut", suffix=""):
        nets = [p.lower() + (suffix if p not in SUPPLIES else "") for p in self.ports]
        nets = [n if p not in SUPPLIES else f"{p.lower()}{suffix}" for n, p in zip(nets, self.ports)]
        return f"{name} {' '.join(nets)} {self.cell}"

    def supplies(self, suffix=""):
        return [f"v{p.lower()}{suffix} {p.lower()}{suffix} 0 {self.vdd * on:g}" for p, on in SUPPLIES.items()]

    def deck(self, title, body, control, options=OPTIONS):
        # start the instance xdut, where the body has it, in its power-up state
        start = power_up(self.cell, self.vdd) if any(line.startswith("xdut ") for line in body) else []
        lines = [f"* {title}", *self.header, f".include {self.netlist}", *body, *start, options,
                 ".control", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def energy(self, name, t0, t1, suffix=""):
        """Control lines integrating the two positive supplies from t0 to t1."""
        return [f"meas tran {name}_p integ i(vvpwr{suffix}) from={t0:.6e} to={t1:.6e}",
                f"meas tran {name}_b integ i(vvpb{suffix}) from={t0:.6e} to={t1:.6e}"]

    def joules(self, values, name):
        """Energy drawn from VPWR and VPB, from the integrals of energy()."""
        return -self.vdd * (values[f"{name}_p"] + values[f"{name}_b"])
