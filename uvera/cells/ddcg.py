"""Data-driven clock-gated flip-flop"""
from uvera.cells import scff
from uvera.geom.shapes import Device

NAME = "uvera_ddcg_1"

# nodes the retention bench watches: the enable latch and clock gate, then the core
STORAGE = ("EL", "ELB", "GCKB", "GCK") + scff.STORAGE

# gate device widths (nm)
GATE_SIZES = {
    "M41": 420, "M42": 420, "M43": 360, "M44": 360, "M45": 420, "M46": 840, "M47": 840,
    "M48": 420, "M49": 420, "M50": 420, "M51": 420,
    "M52": 420, "M53": 360,
    "M54": 420, "M55": 420, "M56": 420, "M57": 420,
    "M58": 840, "M59": 550,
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
        ("M46", p, "EL", "CLK", "EP"),
        ("M47", p, "EP", "ENB", "VPWR"),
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
