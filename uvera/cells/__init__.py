"""Cell families"""
from uvera.cells import ddcg, scff, scffm, xor

# every drawn cell by name
CELLS = {**xor.CELLS, **scff.CELLS, **scffm.CELLS, **ddcg.CELLS}

# flops, routed by the negotiated router from a committed route file
FLOPS = {**scff.CELLS, **scffm.CELLS, **ddcg.CELLS}

# storage nodes of each flop, for the retention bench
STORAGE = {**{name: scff.STORAGE for name in scff.CELLS}, scffm.NAME: scffm.STORAGE, ddcg.NAME: ddcg.STORAGE}

# flops whose clock edge is gated off while D equals Q; the retention bench
# holds each of their CLK-high states after an edge that fired and one that did not
DATA_GATED = {"uvera_ddcg_1"}

# inner nets set at power-up, as a share of vdd: a data-gated flop stores D only on an edge
# where D differs from Q, so it must not start from the DC point that leaves its slave between rails
POWER_UP = {"uvera_ddcg_1": {"QN": 1}}


def power_up(cell, vdd, instance="xdut"):
    """The .ic lines that start an instance of the cell in its power-up state."""
    return [f".ic v({instance}.{net.lower()})={share * vdd:g}" for net, share in POWER_UP.get(cell, {}).items()]

# cells of the specification not drawn yet
PLANNED = ["uvera_scff_2",
           "uvera_xnor2_1", "uvera_xor4_1", "uvera_chg4_1"]
