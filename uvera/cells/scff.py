"""Split-controlled flip-flop"""
import pathlib

from uvera.geom.shapes import Cell, Device
from uvera.layout.frame import frame_dbl
from uvera.layout.rows import Builder, Strip
from uvera.tech import template as T

# device widths (nm), by device
SIZES = {
    "M1": 640, "M2": 420, "M3": 840, "M4": 420, "M5": 360, "M6": 840, "M7": 420,
    "M8": 420, "M9": 420, "M10": 420, "M11": 420, "M12": 420,
    "M13": 420, "M14": 360, "M15": 420, "M16": 420, "M19": 420, "M24": 840,
    "M25": 420, "M26": 840, "M27": 420, "M28": 420, "M30": 420,
    "M22": 880, "M23": 650,
}

# nodes held by feedback in some clock phase
STORAGE = ("DN", "DI", "QN", "QD")


def schematic(sizes=SIZES):
    """The reconstruction: device name, kind, drain, gate, source, by the paper's numbers."""
    n, p = "nfet", "pfet"
    rows = [
        # input inverter
        ("M11", p, "DB", "D", "VPWR"),
        ("M12", n, "DB", "D", "VGND"),
        # master: shared clock pfet, forward pfets, keepers, nfet feet
        ("M1", p, "MR", "CLK", "VPWR"),
        ("M2", p, "DN", "DI", "VPWR"),
        ("M3", p, "DN", "D", "MR"),
        ("M4", n, "DN", "DI", "XN"),
        ("M5", n, "XN", "CLK", "XI"),
        ("M6", p, "DI", "DB", "MR"),
        ("M7", p, "DI", "DN", "VPWR"),
        ("M8", n, "XN", "D", "VGND"),
        ("M9", n, "DI", "DN", "XI"),
        ("M10", n, "XI", "DB", "VGND"),
        # slave: clocked feet, split pull-up rails, feedback
        ("M13", n, "QN", "DI", "SWN"),
        ("M14", n, "SWN", "CLK", "VGND"),
        ("M15", n, "QD", "DN", "SWD"),
        ("M16", n, "SWD", "CLK", "VGND"),
        ("M19", p, "SPD", "DN", "VPWR"),
        ("M24", p, "SPN", "DI", "VPWR"),
        ("M25", p, "SPN", "CLK", "SPD"),
        ("M26", p, "QN", "QD", "SPN"),
        ("M27", p, "QD", "QN", "SPD"),
        ("M28", n, "QD", "QN", "VGND"),
        ("M30", n, "QN", "QD", "VGND"),
        # output inverter
        ("M22", p, "Q", "QN", "VPWR"),
        ("M23", n, "Q", "QN", "VGND"),
    ]
    return [Device(name, kind, d, g, s, sizes[name]) for name, kind, d, g, s in rows]


# gate columns on x lines of 0.115 um; DI, CLK and DN run through both halves
DI_X, CLK_X, CK2_X, DN_X, QNA_X, DB_X, D_X, QD_X, INV_X, QNB_X = 5, 10, 15, 19, 23, 24, 29, 32, 38, 41

STRIPS = [
    # master, lower half
    ("mP", [("DN", 3), ("M2", DI_X), ("VPWR", 7), ("M1", CLK_X), ("MR", 12)]),
    ("mP", [("VPWR", 17), ("M7", DN_X), ("DI", 21), ("M6", DB_X), ("MR", 26), ("M3", D_X), ("DN", 31)]),
    ("mP", [("DB", 36), ("M11", INV_X), ("VPWR", 40)]),
    ("mN", [("DN", 3), ("M4", DI_X), ("XN", 8), ("M5", CLK_X), ("XI", 12)]),
    ("mN", [("DI", 17), ("M9", DN_X), ("XI", 21), ("M10", DB_X), ("VGND", 26), ("M8", D_X), ("XN", 31)]),
    ("mN", [("DB", 36), ("M12", INV_X), ("VGND", 40)]),
    # slave, upper half
    ("sP", [("VPWR", 3), ("M24", DI_X), ("SPN", 8), ("M25", CLK_X), ("SPD", 12)]),
    ("sP", [("VPWR", 17), ("M19", DN_X), ("SPD", 21), ("M27", QNA_X), ("QD", 25)]),
    ("sP", [("QN", 30), ("M26", QD_X), ("SPN", 34)]),
    ("sP", [("Q", 39), ("M22", QNB_X), ("VPWR", 43)]),
    ("sN", [("QN", 3), ("M13", DI_X), ("SWN", 8), ("M14", CLK_X), ("VGND", 12), ("M16", CK2_X), ("SWD", 17),
            ("M15", DN_X), ("QD", 21), ("M28", QNA_X), ("VGND", 27), ("M30", QD_X), ("QN", 34)]),
    ("sN", [("Q", 39), ("M23", QNB_X), ("VGND", 43)]),
]

# poly contacts: (gate line, upper half)
POLY_CONTACTS = {
    (DI_X, False), (DN_X, False), (DB_X, False), (D_X, False), (INV_X, False),
    (CLK_X, True), (CK2_X, True), (QNA_X, True), (QD_X, True), (QNB_X, True),
}
PINS = {"D": (34, 7), "CLK": (14, 25), "Q": (38, 23)}
ORDER = ["CLK", "D", "Q", "DB", "DN", "DI", "MR", "XN", "XI", "QN", "QD", "SPN", "SPD", "SWN", "SWD"]


ROUTES = pathlib.Path(__file__).parent / "routes"


def draw(name, sizes=SIZES, sites=12, routes=True, reroute=()):
    """The cell; with routes, the committed route file of the cell is reused where it still fits."""
    return build(name, schematic(sizes), sites, STRIPS, POLY_CONTACTS, PINS, ORDER, routes=routes, reroute=reroute)


def build(name, devices, sites, strips, poly_contacts, pins, order, bars=(), contact_dx=None, routes=True,
          reroute=()):
    """A flop of this family from its devices and column plan."""
    cell = Cell(name, sites * T.SITE_W, T.DBL_H, site=T.DBL_SITE)
    cell.devices = devices
    cell.pins = {"CLK": "input", "D": "input", "Q": "output"}
    cell.function = {"Q": "IQ"}
    cell.sequential = {"clock": "CLK", "data": "D", "state": "IQ"}
    frame_dbl(cell, middle_li1=False)
    stored = ROUTES / f"{name}.route"
    text = stored.read_text() if routes and stored.is_file() else None
    builder = Builder(cell, [Strip(row, items) for row, items in strips], poly_contacts, pins,
                      bars=list(bars), contact_dx=contact_dx or {}, routes_text=text, reroute=tuple(reroute))
    builder.build(order)
    cell.routes_text = builder.routed_text
    return cell


def scff_1(routes=True, reroute=()):
    return draw("uvera_scff_1", routes=routes, reroute=reroute)


CELLS = {"uvera_scff_1": scff_1}
