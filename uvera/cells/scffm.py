"""Aging-mitigated split-controlled flip-flop"""
from uvera.cells import scff
from uvera.geom.shapes import Device

NAME = "uvera_scffm_1"

# nodes the retention bench watches: scff_1's storage nodes and M30's gate, which
# must sit at a rail in every stopped state
STORAGE = scff.STORAGE + ("G30",)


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


def drop(name):
    """Leave a device out."""
    def edit(devices):
        return [d for d in devices if d.name != name]
    return edit


# the paper's three changes; recovery and slave take MR from the bridge
EDITS = {"bridge": bridge, "recovery": recovery, "slave": slave}

# the schematic study's steps (tests/cases/scffm/edits.py), each a change of the form before it
STEPS = {
    **EDITS, "one_foot": one_foot, "small": resize({"M1": 420, "M3": 420, "M6": 420}),
    "no_m50": drop("M50"), "g30_360": resize({"M50": 360, "M52": 360}), "m24_420": resize({"M24": 420}),
    "m26_420": resize({"M26": 420}), "m16_360": resize({"M16": 360}), "m30_360": resize({"M30": 360}),
    "m1_520": resize({"M1": 520}),
}

# the drawn form: all three edits at the least widths that keep every node on its rail.
# M50 goes, since M51 and M53 already hold G30; M1 stays at 0.52 um, because at 0.42 MR
# sags during a write and G30 follows it 10% off its rail; the slave keeps two clocked
# feet, since one shared foot joins QN and QD while the master flips.
CHOSEN = ("bridge", "recovery", "slave", "small", "no_m50", "g30_360", "m24_420", "m26_420", "m16_360",
          "m30_360", "m1_520")


def schematic(steps=CHOSEN):
    devices = scff.schematic()
    for name in steps:
        devices = STEPS[name](devices)
    return devices


# gate columns on x lines of 0.115 um. DI, CLK and DN run through both halves as in
# scff_1; the MR line carries M2 in the upper half down to the MR inverter, and the QN
# and G30 lines join the slave to the G30 gate beside that inverter.
DI_X, CLK_X, CK2_X, DN_X = 5, 10, 14, 19
CKB_X, DB_X, D_X, CKC_X, MRA_X, CKD_X, CKE_X, QNC_X, G30_X, INV_X = 24, 28, 32, 36, 41, 46, 50, 55, 60, 67
MRB_X, QD_X, QNA_X, QNB_X = 23, 37, 50, 66

STRIPS = [
    # master, lower half: core, bridge chain, MR inverter, G30 gate, input inverter
    ("mN", [("DN", 3), ("M4", DI_X), ("XN", 8), ("M5", CLK_X), ("XI", 12)]),
    ("mN", [("DI", 17), ("M9", DN_X), ("XI", 25), ("M10", DB_X), ("VGND", 30), ("M8", D_X), ("XN", 34)]),
    ("mN", [("MR", 44), ("M33", CKD_X), ("VGND", 48), ("M51", CKE_X), ("G30", 52), ("M52", QNC_X), ("VGND", 57)]),
    ("mN", [("VGND", 65), ("M12", INV_X), ("DB", 69)]),
    ("mP", [("DI", 22), ("M32", CKB_X), ("DIL", 26), ("M6", DB_X), ("MR", 30), ("M3", D_X), ("DNR", 34),
            ("M31", CKC_X), ("DN", 38)]),
    ("mP", [("MR", 44), ("M1", CKD_X), ("VPWR", 48)]),
    ("mP", [("MR", 53), ("M53", QNC_X), ("G30", 57)]),
    ("mP", [("VPWR", 65), ("M11", INV_X), ("DB", 69)]),
    # slave, upper half: split rails and the keepers they feed, the Q inverter
    ("sP", [("VPWR", 3), ("M24", DI_X), ("SPN", 8), ("M25", CLK_X), ("SPD", 12)]),
    ("sP", [("VPWR", 17), ("M19", DN_X), ("SPD", 21), ("M7", MRB_X), ("DI", 25)]),
    ("sP", [("QN", 35), ("M26", QD_X), ("SPN", 39), ("M2", MRA_X), ("DN", 43)]),
    ("sP", [("SPD", 48), ("M27", QNA_X), ("QD", 52)]),
    ("sP", [("VPWR", 63), ("M22", QNB_X), ("Q", 69)]),
    ("sN", [("QN", 3), ("M13", DI_X), ("SWN", 8), ("M14", CLK_X), ("VGND", 12), ("M16", CK2_X), ("SWD", 16),
            ("M15", DN_X), ("QD", 21)]),
    ("sN", [("QD", 48), ("M28", QNA_X), ("VGND", 52)]),
    ("sN", [("QN", 58), ("M30", G30_X), ("VGND", 63), ("M23", QNB_X), ("Q", 69)]),
]

# the bridge's M31, the MR inverter and M51 share CLK through straps above the N strip
BARS = [(CKC_X, CKD_X, 815, False), (CKD_X, CKE_X, 815, False)]

# poly contacts: (gate line, upper half)
POLY_CONTACTS = {
    (DI_X, False), (CLK_X, False), (DN_X, False), (CKB_X, False), (DB_X, False), (D_X, False), (MRA_X, False),
    (CKD_X, False), (G30_X, False), (INV_X, False),
    (CLK_X, True), (CK2_X, True), (MRB_X, True), (QD_X, True), (MRA_X, True), (QNA_X, True), (QNC_X, True),
    (QNB_X, True),
}
# contacts four lines apart sit 20 nm apart for poly.2
CONTACT_DX = {(CKB_X, False): -20, (D_X, False): 20, (CLK_X, True): -20, (CK2_X, True): 20,
              (QD_X, True): -20, (MRA_X, True): 20}
PINS = {"D": (66, 11), "CLK": (14, 25), "Q": (70, 21)}
ORDER = ["CLK", "MR", "D", "Q", "DB", "DN", "XN", "DI", "XI", "QN", "QD", "G30", "SPN", "SPD", "SWN", "SWD"]
SITES = 18


def draw(name=NAME, sites=SITES, routes=True, reroute=()):
    """The cell; with routes, the committed route file is reused where it still fits."""
    return scff.build(name, schematic(), sites, STRIPS, POLY_CONTACTS, PINS, ORDER, bars=BARS,
                      contact_dx=CONTACT_DX, routes=routes, reroute=reroute)


def scffm_1(routes=True, reroute=()):
    return draw(routes=routes, reroute=reroute)


CELLS = {NAME: scffm_1}
