"""Data-driven clock-gated flip-flop"""
from uvera.cells import scff
from uvera.geom.shapes import Device

NAME = "uvera_ddcg_1"

# nodes the retention bench watches: the enable latch and clock gate, then the core
STORAGE = ("EL", "ELB", "GCKB", "GCK") + scff.STORAGE

# gate device widths (nm); the GCK inverter matches the Q inverter it shares diffusion with
GATE_SIZES = {
    "M41": 420, "M42": 420, "M43": 420, "M44": 420, "M45": 420, "M46": 840, "M47": 840,
    "M48": 420, "M49": 420, "M50": 420, "M51": 420, "M52": 420, "M53": 420,
    "M54": 420, "M55": 420, "M56": 420, "M57": 420, "M58": 880, "M59": 650,
}


def gate(sizes=GATE_SIZES):
    """Comparator, enable latch and clock gate: GCK = CLK AND EL, with EL = D ^ Q
    while CLK is low and held while CLK is high."""
    n, p = "nfet", "pfet"
    rows = [
        # enable latch: EL = !(GCKB & (ENB | (CLK & ELB)))
        ("M41", n, "EL", "GCKB", "ES"),
        ("M42", n, "ES", "ENB", "VGND"),
        ("M43", n, "ES", "CLK", "NC"),
        ("M44", n, "NC", "ELB", "VGND"),
        ("M45", p, "EL", "GCKB", "VPWR"),
        ("M46", p, "EL", "ENB", "EP"),
        ("M47", p, "EP", "CLK", "VPWR"),
        # comparator: ENB = XNOR(D, Q), passing DB while Q is low and D while Q is high
        ("M48", n, "ENB", "QN", "DB"),
        ("M49", p, "ENB", "Q", "DB"),
        ("M50", n, "ENB", "Q", "D"),
        ("M51", p, "ENB", "QN", "D"),
        ("M52", p, "ELB", "EL", "VPWR"),
        ("M53", n, "ELB", "EL", "VGND"),
        # clock gate: GCKB = !(CLK & EL), GCK = !GCKB
        ("M54", p, "GCKB", "CLK", "VPWR"),
        ("M55", p, "GCKB", "EL", "VPWR"),
        ("M56", n, "GCKB", "EL", "NG"),
        ("M57", n, "NG", "CLK", "VGND"),
        ("M58", p, "GCK", "GCKB", "VPWR"),
        ("M59", n, "GCK", "GCKB", "VGND"),
    ]
    return [Device(name, kind, d, g, s, sizes[name]) for name, kind, d, g, s in rows]


def scff_core():
    """uvera_scff_1's devices on the gated clock GCK."""
    return [Device(d.name, d.kind, d.d, "GCK" if d.g == "CLK" else d.g, d.s, d.w) for d in scff.schematic()]


def two_phase_core():
    """A transmission-gate master and slave on GCK and GCKB, with its own Q inverse QN."""
    n, p = "nfet", "pfet"
    rows = [
        ("M11", p, "DB", "D", "VPWR", 420), ("M12", n, "DB", "D", "VGND", 420),
        # master: open while GCK is low, held by a clocked inverter while it is high
        ("M71", n, "DB", "GCKB", "MM", 420), ("M72", p, "DB", "GCK", "MM", 420),
        ("M73", p, "MB", "MM", "VPWR", 420), ("M74", n, "MB", "MM", "VGND", 420),
        ("M75", p, "MF", "MB", "VPWR", 420), ("M76", p, "MM", "GCKB", "MF", 420),
        ("M77", n, "MM", "GCK", "MG", 420), ("M78", n, "MG", "MB", "VGND", 420),
        # slave: open while GCK is high; QN = !Q is its node
        ("M79", n, "MM", "GCK", "QN", 420), ("M80", p, "MM", "GCKB", "QN", 420),
        ("M81", p, "SF", "Q", "VPWR", 420), ("M82", p, "QN", "GCK", "SF", 420),
        ("M83", n, "QN", "GCKB", "SG", 420), ("M84", n, "SG", "Q", "VGND", 420),
        ("M22", p, "Q", "QN", "VPWR", 880), ("M23", n, "Q", "QN", "VGND", 650),
    ]
    return [Device(name, kind, d, g, s, w) for name, kind, d, g, s, w in rows]


# the two cores behind the gate, at schematic level
CORES = {"scff": scff_core, "two_phase": two_phase_core}
CHOSEN_CORE = "scff"


def schematic(core=CHOSEN_CORE):
    return gate() + CORES[core]()


# gate columns on x lines of 0.115 um, right of the scff_1 core. The nets that both halves
# need cross the middle rail on poly lines, as the core's do: the GCKB, CLK and EL lines
# carry devices in both halves, and the Q and QN lines reach up from the comparator.
GCKB_X, ENB_X, CLK_X, ELB_X, EL_X, Q_X, QN_X = 47, 56, 60, 64, 68, 77, 82

STRIPS = [
    *[strip for strip in scff.STRIPS if strip[1][0] != ("DB", 36) and strip[1][0] != ("Q", 39)],
    # lower half: input inverter, enable latch, ELB inverter, comparator
    ("mP", [("DB", 36), ("M11", scff.INV_X), ("VPWR", 40), ("M45", GCKB_X), ("EL", 49), ("M46", ENB_X),
            ("EP", 58), ("M47", CLK_X), ("VPWR", 63), ("M52", EL_X), ("ELB", 70)]),
    ("mN", [("DB", 36), ("M12", scff.INV_X), ("VGND", 40)]),
    ("mN", [("EL", 45), ("M41", GCKB_X), ("ES", 49)]),
    ("mN", [("VGND", 54), ("M42", ENB_X), ("ES", 58), ("M43", CLK_X), ("NC", 62), ("M44", ELB_X),
            ("VGND", 66), ("M53", EL_X), ("ELB", 70)]),
    ("mP", [("DB", 75), ("M49", Q_X), ("ENB", 79), ("M51", QN_X), ("D", 84)]),
    ("mN", [("D", 75), ("M50", Q_X), ("ENB", 79), ("M48", QN_X), ("DB", 84)]),
    # upper half: output and GCK inverters, NAND
    ("sP", [("Q", 39), ("M22", scff.QNB_X), ("VPWR", 43), ("M58", GCKB_X), ("GCK", 49)]),
    ("sN", [("Q", 39), ("M23", scff.QNB_X), ("VGND", 43), ("M59", GCKB_X), ("GCK", 49)]),
    ("sP", [("VPWR", 58), ("M54", CLK_X), ("GCKB", 62), ("M55", EL_X), ("VPWR", 70)]),
    ("sN", [("VGND", 58), ("M57", CLK_X), ("NG", 62), ("M56", EL_X), ("GCKB", 70)]),
]

# poly contacts: (gate line, upper half)
POLY_CONTACTS = scff.POLY_CONTACTS | {
    (ENB_X, False), (ELB_X, False), (EL_X, False),
    (GCKB_X, True), (CLK_X, True), (Q_X, True), (QN_X, True),
}
# contacts four lines apart sit 20 nm away from each other for poly.2
CONTACT_DX = {(ELB_X, False): -20, (EL_X, False): 20}
PINS = {"D": scff.PINS["D"], "CLK": (58, 23), "Q": scff.PINS["Q"]}
ORDER = ["CLK", "GCK", "D", "Q", "DB", "QN", "ENB", "ELB", "EL", "GCKB", "ES", "NG", "NC", "EP",
         "DN", "DI", "MR", "XN", "XI", "QD", "SPN", "SPD", "SWN", "SWD"]
SITES = 22


def draw(name=NAME, sites=SITES, routes=True, reroute=()):
    """The cell; with routes, the committed route file is reused where it still fits."""
    cell = scff.build(name, schematic(), sites, STRIPS, POLY_CONTACTS, PINS, ORDER,
                      contact_dx=CONTACT_DX, routes=routes, reroute=reroute)
    return cell


def ddcg_1(routes=True, reroute=()):
    return draw(routes=routes, reroute=reroute)


CELLS = {NAME: ddcg_1}
