"""Verilog delays from a committed Liberty"""
import pathlib

from uvera.char.libparse import LibertyError, parse
from uvera.views.verilog import arcs

LIBRARY = "views/lib/uvera__tt_025C_1v80.lib"
LOAD_PF = 0.0025          # the load entry nearest this is used


def read(path=LIBRARY):
    """The parsed library, or None if none is committed yet."""
    path = pathlib.Path(path)
    return parse(path.read_text()) if path.is_file() else None


def nearest(values, target):
    return min(range(len(values)), key=lambda k: abs(values[k] - target))


def delays(cell, lib, name=LIBRARY):
    """(delays for verilog.text, the note naming the entries), or (None, None)
    for a cell the library does not hold."""
    found = lib.find("cell", cell.name) if lib is not None else []
    if not found:
        return None, None
    group = found[0]
    out = {}
    slew = load = None
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attrs.get("timing_type", "combinational")
            related = timing.attrs["related_pin"]
            if kind in ("combinational", "rising_edge"):
                rise, fall = timing.one("cell_rise"), timing.one("cell_fall")
                slews, loads = rise.numbers("index_1"), rise.numbers("index_2")
                j = nearest(loads, LOAD_PF)
                slew, load = slews[0], loads[j]
                values = (rise.numbers("values")[j], fall.numbers("values")[j])
                if kind == "rising_edge":
                    out[related, pin.name, "rising_edge"] = values
                else:
                    sign = "+" if timing.attrs["timing_sense"] == "positive_unate" else "-"
                    when = [w for w, s in arcs(cell, related, pin.name) if s == sign]
                    if len(when) != 1:
                        raise LibertyError(f"{cell.name}: no Verilog arc for {related} {timing.attrs['timing_sense']}")
                    out[related, pin.name, when[0]] = values
            elif kind in ("setup_rising", "hold_rising"):
                # the worse of D rising and D falling at the smallest slews
                out[related, pin.name, kind] = max(timing.one(f"{e}_constraint").numbers("values")[0]
                                                   for e in ("rise", "fall"))
    if slew is None:
        raise LibertyError(f"{cell.name}: no delay table in {name}")
    note = (f"delays from {pathlib.Path(name).name} at input slew {slew:g} ns and load {load:g} pF; "
            f"setup and hold at the smallest slews, the worse of D rising and falling")
    return out, note
