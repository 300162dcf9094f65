"""Flip-flop testbench decks"""
import pathlib

import numpy as np

from uvera.cells import power_up
from uvera.char import ngspice

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def seconds(t):
    """A time as SPICE text: seven digits where they hold it to 0.1 ps, else thirteen."""
    # keep seven digits wherever they are exact, so earlier decks stay as they were;
    # past 1 ms they round to 1 ns, which would merge a 100 ps ramp's two points
    short = f"{t:.6e}"
    return short if abs(float(short) - t) <= 1e-13 else f"{t:.12e}"


def pwl(events, vdd, slew, start=0.0):
    """A PWL source text from (time, level) steps; each step ramps over slew seconds."""
    points = [(0.0, start * vdd)]
    level = start
    for t, new in events:
        if new == level:
            continue
        if t < points[-1][0]:
            raise ValueError(f"PWL step at {t} s comes before {points[-1][0]} s")
        points += [(t, level * vdd), (t + slew, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{seconds(t)} {v:g}" for t, v in points) + ")"


def crossings(v, level):
    """Times-indices where a waveform crosses a level, both senses."""
    above = v > level
    return np.nonzero(above[1:] != above[:-1])[0]


def level_at(t, v, when):
    return float(np.interp(when, t, v))


class FlopBench:
    """One DUT flop in an ngspice deck: models, netlist, supplies and probes."""

    def __init__(self, cell, netlist, corner, folder, header=None, load_ff=2.0, ports=PORTS):
        self.cell = cell
        self.netlist = netlist
        self.corner = corner
        self.folder = pathlib.Path(folder)
        process, self.temp, self.vdd = ngspice.corner(corner)
        self.header = header if header is not None else ngspice.model_lines(corner)
        self.load_ff = load_ff
        self.ports = ports

    def deck(self, title, sources, control, extra=()):
        lines = [f"* {title}", *self.header, self.netlist.strip(),
                 f"xdut {' '.join(p.lower() for p in self.ports)} {self.cell}",
                 "vvgnd vgnd 0 0", "vvnb vnb 0 0",
                 f"vvpb vpb 0 {self.vdd}", f"vvpwr vpwr 0 {self.vdd}",
                 f"cload q 0 {self.load_ff}f", *sources, *extra, *power_up(self.cell, self.vdd),
                 ".option method=gear", ".control", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, sources, stop, control, step=10e-12, tmax=None, extra=(), may_fail=()):
        """Run a deck whose control lines, control(tran), hold the given
        transient command wherever they run one; returns the log.

        ngspice now and then stops with 'timestep too small' at a ramp corner
        for one step setting and not for another, so two more settings are
        tried in a fixed order before the run fails."""
        tries = [(step, tmax), (step, 5 * step), (2.5 * step, None)]
        for k, (tstep, limit) in enumerate(tries):
            cap = f" {limit:.3e}" if limit else ""
            tran = f"tran {tstep:.3e} {stop:.6e} 0{cap}"
            deck = self.deck(f"{self.cell} {name} at {self.corner}", sources, control(tran), extra)
            try:
                return ngspice.run(deck, self.folder, name, may_fail=may_fail)
            except ngspice.SimError as e:
                if "timestep too small" not in str(e).lower() or k == len(tries) - 1:
                    raise

    def transient(self, name, sources, stop, vectors, step=10e-12, tmax=None, extra=(), before=()):
        """Run one transient and return the named vectors; before holds control
        lines (another analysis and its wrdata) to run ahead of it."""
        def control(tran):
            return ["set wr_singlescale", "set wr_vecnames", *before,
                    f"save {' '.join(vectors)}", tran,
                    f"wrdata {name}.txt {' '.join(vectors)}"]
        self.simulate(name, sources, stop, control, step, tmax, extra)
        return ngspice.read_wrdata(self.folder / f"{name}.txt", vectors)


def probe(node):
    """The vector of a DUT node: a port's own net, or an inner net of xdut."""
    if node.upper() in PORTS:
        return f"v({node.lower()})"
    return f"v(xdut.{node.lower()})"


def schematic_netlist(cell, devices):
    """CDL text of a flop's schematic devices under the cell's name and ports."""
    from uvera.geom.shapes import Cell
    from uvera.views import cdl
    sheet = Cell(cell, 460, 2720)
    sheet.devices = devices
    sheet.pins = {"CLK": "input", "D": "input", "Q": "output"}
    return cdl.text(sheet)
