"""Aging-mitigated split-controlled flip-flop"""
from uvera.cells import scff
from uvera.geom.shapes import Device

NAME = "uvera_scffm_1"


def bridge(devices, pass_w=420, clamp_w=360):
    """Edit 1: M3 and M6 write DNR and DIL, which CLK-gated pfets M31, M32
    pass to DN and DI while CLK is low and the bridge M33, M34 holds low
    while CLK is high, so neither sees inversion in the high phase."""
    moved = {"M3": "DNR", "M6": "DIL"}
    out = [Device(d.name, d.kind, moved.get(d.name, d.d), d.g, d.s, d.w) for d in devices]
    return out + [Device("M31", "pfet", "DN", "CLK", "DNR", pass_w),
                  Device("M32", "pfet", "DI", "CLK", "DIL", pass_w),
                  Device("M33", "nfet", "DNR", "CLK", "VGND", clamp_w),
                  Device("M34", "nfet", "DIL", "CLK", "VGND", clamp_w)]


def recovery(devices):
    """Edit 2: M2 and M7 gated by D and DB, fed from the CLK pfet's MR."""
    moved = {"M2": ("D", "MR"), "M7": ("DB", "MR")}
    return [Device(d.name, d.kind, d.d, *moved.get(d.name, (d.g, d.s)), d.w) for d in devices]


def slave_cut(devices):
    """Edit 3: the slave's feedback pull-ups M26, M27 cut by CLK pfets M36,
    M37 while CLK is high."""
    moved = {"M26": "SPNF", "M27": "SPDF"}
    out = [Device(d.name, d.kind, d.d, d.g, moved.get(d.name, d.s), d.w) for d in devices]
    return out + [Device("M36", "pfet", "SPNF", "CLK", "SPN", 840),
                  Device("M37", "pfet", "SPDF", "CLK", "SPD", 420)]


# the paper's three changes, each applicable alone
EDITS = {"bridge": bridge, "recovery": recovery, "slave_cut": slave_cut}

# the edits the cell is to carry; recovery and slave_cut fail the static
# storage rule at schematic level (see tests/cases/scffm/edits.txt)
CHOSEN = ("bridge",)


def schematic(edits=CHOSEN):
    devices = scff.schematic()
    for name in edits:
        devices = EDITS[name](devices)
    return devices
