"""Views written from a cell: CDL, LEF, Verilog (and later Liberty, datasheet)."""

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def order_ports(cell):
    """The kit's port order: inputs, then supplies, then outputs (each sorted)."""
    ins = sorted(p for p, d in cell.pins.items() if d != "output")
    outs = sorted(p for p, d in cell.pins.items() if d == "output")
    return ins + list(SUPPLIES) + outs
