"""Cell families"""
from uvera.cells import scff, xor

# every drawn cell by name
CELLS = {**xor.CELLS, **scff.CELLS}

# storage nodes of each flop, for the retention bench
STORAGE = {name: scff.STORAGE for name in scff.CELLS}

# cells of the specification not drawn yet
PLANNED = ["uvera_scffm_1", "uvera_ddcg_1", "uvera_scff_2",
           "uvera_xnor2_1", "uvera_xor4_1", "uvera_chg4_1"]
