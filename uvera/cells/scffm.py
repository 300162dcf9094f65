"""Aging-mitigated split-controlled flip-flop"""
from uvera.cells import scff
from uvera.geom.shapes import Device

NAME = "uvera_scffm_1"


def bridge(devices, pass_w=420, clamp_w=360):
    """Edit 1: M3 and M6 write DNR and DIL, which the CLK pfets M31, M32 pass to
    DN and DI while CLK is low; M33 clamps MR to VGND while CLK is high, so MR
    is the complement of CLK and neither terminal of M3 or M6 stays high."""
    moved = {"M3": "DNR", "M6": "DIL"}
    out = [Device(d.name, d.kind, moved.get(d.name, d.d), d.g, d.s, d.w) for d in devices]
    return out + [Device("M31", "pfet", "DN", "CLK", "DNR", pass_w),
                  Device("M32", "pfet", "DI", "CLK", "DIL", pass_w),
                  Device("M33", "nfet", "MR", "CLK", "VGND", clamp_w)]


def recovery(devices):
    """Edit 2: M2 and M7 gated by MR and fed from the slave's split rails, so
    they keep DN and DI high only while CLK is high, from SPN and SPD, which
    M24 and M19 power exactly then. Needs the bridge's MR."""
    moved = {"M2": ("MR", "SPN"), "M7": ("MR", "SPD")}
    return [Device(d.name, d.kind, d.d, *moved.get(d.name, (d.g, d.s)), d.w) for d in devices]


def slave(devices, w=420, clock_w=360):
    """Edit 3: M30's gate is G30 = MR AND QD, a transmission gate from MR
    switched by QD and QN with pull-downs on CLK and QN, so M30 is off for the
    whole high phase while M13 holds QN low. Needs the bridge's MR."""
    moved = {"M30": "G30"}
    out = [Device(d.name, d.kind, d.d, moved.get(d.name, d.g), d.s, d.w) for d in devices]
    return out + [Device("M50", "nfet", "G30", "QD", "MR", w),
                  Device("M51", "nfet", "G30", "CLK", "VGND", clock_w),
                  Device("M52", "nfet", "G30", "QN", "VGND", w),
                  Device("M53", "pfet", "G30", "QN", "MR", w)]


def one_foot(devices, w=420):
    """The slave's pull-downs M13 and M15 share one CLK foot M14; M16 goes."""
    moved = {"M13": "SW", "M15": "SW"}
    out = []
    for d in devices:
        if d.name == "M16":
            continue
        if d.name == "M14":
            d = Device("M14", "nfet", "SW", "CLK", "VGND", w)
        out.append(Device(d.name, d.kind, d.d, d.g, moved.get(d.name, d.s), d.w))
    return out


def resize(sizes):
    """Set the widths of named devices (nm)."""
    def edit(devices):
        return [Device(d.name, d.kind, d.d, d.g, d.s, sizes.get(d.name, d.w)) for d in devices]
    return edit


# the paper's three changes; recovery and slave take MR from the bridge
EDITS = {"bridge": bridge, "recovery": recovery, "slave": slave}

# the cell's steps, in order: the three edits, one slave foot, the least write widths
SMALL = {"M1": 420, "M3": 420, "M6": 420}
CHOSEN = ("bridge", "recovery", "slave", "one_foot", "small")
STEPS = {**EDITS, "one_foot": one_foot, "small": resize(SMALL)}


def schematic(steps=CHOSEN):
    devices = scff.schematic()
    for name in steps:
        devices = STEPS[name](devices)
    return devices


# gate columns on x lines of 0.115 um; DI, CLK and DN run through both halves as in scff_1
DI_X, CLK_X, CK2_X, DN_X = scff.DI_X, scff.CLK_X, scff.CK2_X, scff.DN_X
CKL_X, DB_X, D_X, CKB_X, CKC_X = 24, 29, 33, 42, 46
INV_X = 55
QNA_X, QD_X, QNB_X = scff.QNA_X, scff.QD_X, scff.QNB_X

STRIPS = [
    # master, lower half: M31, M32 beside M3, M6; the bridge M33, M34 in a strip of its own
    ("mP", [("DN", 3), ("M2", DI_X), ("VPWR", 7), ("M1", CLK_X), ("MR", 12)]),
    ("mP", [("VPWR", 17), ("M7", DN_X), ("DI", 22), ("M32", CKL_X), ("DIL", 26), ("M6", DB_X), ("MR", 31),
            ("M3", D_X), ("DNR", 37), ("M31", CKB_X), ("DN", 44)]),
    ("mN", [("DN", 3), ("M4", DI_X), ("XN", 8), ("M5", CLK_X), ("XI", 12)]),
    ("mN", [("DI", 17), ("M9", DN_X), ("XI", 21), ("M10", DB_X), ("VGND", 31), ("M8", D_X), ("XN", 35)]),
    ("mN", [("DIL", 40), ("M34", CKB_X), ("VGND", 44), ("M33", CKC_X), ("DNR", 48)]),
    # input inverter
    ("mP", [("DB", 53), ("M11", INV_X), ("VPWR", 57)]),
    ("mN", [("DB", 53), ("M12", INV_X), ("VGND", 57)]),
    # slave, upper half, as in scff_1
    *[strip for strip in scff.STRIPS if strip[0].startswith("s")],
]

# M33 has no poly contact: a strap above the N strip ties its gate to M34's
BARS = [(CKB_X, CKC_X, 815, False)]

# poly contacts: (gate line, upper half)
POLY_CONTACTS = {
    (DI_X, False), (DN_X, False), (CKL_X, False), (DB_X, False), (D_X, False), (CKB_X, False),
    (INV_X, False), (CLK_X, True), (CK2_X, True), (QNA_X, True), (QD_X, True), (QNB_X, True),
}
# the D contact sits 20 nm right of its gate line, so that its poly pad keeps
# poly.2 from the DB pad four lines away; its li1 stays on D's own nodes
CONTACT_DX = {(D_X, False): 20}
# D sits by the input inverter, where no other net's met1 reaches its landing
PINS = {"D": (54, 9), "CLK": (14, 25), "Q": (38, 23)}
ORDER = ["CLK", "D", "Q", "DB", "DN", "XN", "MR", "DI", "XI", "DIL", "DNR", "QN", "QD",
         "SPN", "SPD", "SWN", "SWD"]
SITES = 15


def draw(name=NAME, sites=SITES, routes=True, reroute=()):
    """The cell; with routes, the committed route file is reused where it still fits."""
    return scff.build(name, schematic(), sites, STRIPS, POLY_CONTACTS, PINS, ORDER, bars=BARS,
                      contact_dx=CONTACT_DX, routes=routes, reroute=reroute)


def scffm_1(routes=True, reroute=()):
    return draw(routes=routes, reroute=reroute)


CELLS = {NAME: scffm_1}
