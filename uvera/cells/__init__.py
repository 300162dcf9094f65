"""Cell families"""
from uvera.cells import scff, scffm, xor

# every drawn cell by name
CELLS = {**xor.CELLS, **scff.CELLS, **scffm.CELLS}

# storage nodes of each flop, for the retention bench
STORAGE = {name: scff.STORAGE for name in {**scff.CELLS, **scffm.CELLS}}

# flops whose clock edge is gated off while D equals Q; the retention bench
# holds each of their CLK-high states after an edge that fired and one that did not
DATA_GATED = {"uvera_ddcg_1"}

# cells of the specification not drawn yet
PLANNED = ["uvera_ddcg_1", "uvera_scff_2",
           "uvera_xnor2_1", "uvera_xor4_1", "uvera_chg4_1"]
