"""Views written from a cell: CDL, LEF, Verilog (and later Liberty, datasheet)."""
