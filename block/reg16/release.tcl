# Lift dont_touch for a step that must rewire the uvera instances: the power
# grid's global_connect skips such instances, and clock tree synthesis must
# move their CLK pins onto its buffers. Neither swaps a cell.
unset_dont_touch [get_cells -hierarchical -filter "ref_name =~ uvera_*"]
