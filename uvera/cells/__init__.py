"""Cell families; CELLS maps every drawn cell's name to its generator."""
from uvera.cells import xor

CELLS = {**xor.CELLS}

# Cells of the specification not drawn yet (they stand in signoff/pending).
PLANNED = ["uvera_scff_1", "uvera_scffm_1", "uvera_ddcg_1", "uvera_scff_2",
           "uvera_xnor2_1", "uvera_xor4_1", "uvera_chg4_1"]
