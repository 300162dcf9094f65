"""Index grids from the kit's Liberty"""
import functools
import re
from dataclasses import dataclass

from uvera.char import ngspice
from uvera.char.libparse import LibertyError, parse

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"

# the kit cell whose tables give each uvera cell its grid
KIN = {
    "uvera_xor2_1": "sky130_fd_sc_hd__xor2_1",
    "uvera_dqcmp_1": "sky130_fd_sc_hd__xor2_1",
    "uvera_scff_1": "sky130_fd_sc_hd__dfxtp_1",
    "uvera_scffm_1": "sky130_fd_sc_hd__dfxtp_1",
    "uvera_ddcg_1": "sky130_fd_sc_hd__dfxtp_1",
}


@dataclass(frozen=True)
class Grid:
    slews: tuple          # ns, input transition of delay tables (7)
    loads: tuple          # pF, output load of delay tables (7)
    clock_slews: tuple    # ns, related pin of constraints (3)
    data_slews: tuple     # ns, constrained pin of constraints (3)


def kit_cell_text(corner, kit_cell):
    """The Liberty text of one kit cell at a corner."""
    path = ngspice.pdk_root() / KIT_LIB.format(corner=corner)
    if not path.is_file():
        raise LibertyError(f"the kit has no Liberty for corner {corner} ({path})")
    text = path.read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(kit_cell)}"?\s*\)\s*{{', text, re.M)
    if not m:
        raise LibertyError(f"{path.name}: no cell {kit_cell}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[m.start():i + 1]
        i += 1
    raise LibertyError(f"{path.name}: cell {kit_cell} is not closed")


@functools.lru_cache(maxsize=None)
def grid(cell, corner):
    """Delay and constraint indices of the kit cell that stands beside `cell`."""
    ngspice.corner(corner)
    if cell not in KIN:
        raise LibertyError(f"{cell}: no kit cell named for its grid")
    kit = parse(kit_cell_text(corner, KIN[cell]))
    delay = constraint = None
    for pin in kit.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attrs.get("timing_type", "combinational")
            if delay is None and kind in ("combinational", "rising_edge"):
                delay = timing.one("cell_rise")
            if constraint is None and kind == "setup_rising":
                constraint = timing.one("rise_constraint")
    if delay is None:
        raise LibertyError(f"{KIN[cell]} at {corner}: no delay table")
    slews, loads = delay.numbers("index_1"), delay.numbers("index_2")
    # Combinational kin cells have no constraint tables: take slews 1, 4 and 7.
    if constraint is not None:
        cs, ds = constraint.numbers("index_1"), constraint.numbers("index_2")
    else:
        cs = ds = [slews[0], slews[3], slews[-1]]
    if len(slews) != 7 or len(loads) != 7 or len(cs) != 3 or len(ds) != 3:
        raise LibertyError(f"{KIN[cell]} at {corner}: grid {len(slews)}x{len(loads)}, constraints {len(cs)}x{len(ds)}")
    return Grid(tuple(slews), tuple(loads), tuple(cs), tuple(ds))
