"""uvera views [--cell NAME]...: write every view of the drawn cells into build/."""
import argparse
import pathlib
import sys

from uvera.cells import CELLS
from uvera.geom import gds, mag
from uvera.views import cdl, lef, verilog


def views(names, out):
    out = pathlib.Path(out)
    for sub in ("gds", "views/cdl", "views/mag", "views/lef", "views/verilog"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    (out / "views/lef/uvera_site.lef").write_text(lef.site_text())
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"uvera views: no drawn cell {name!r} (drawn: {', '.join(sorted(CELLS))})")
        cell = CELLS[name]()
        gds.write(cell, out / "gds" / f"{name}.gds")
        (out / "views/cdl" / f"{name}.cdl").write_text(cdl.text(cell))
        mag.write(cell, out / "views/mag" / f"{name}.mag")
        (out / "views/lef" / f"{name}.lef").write_text(lef.text(cell))
        (out / "views/verilog" / f"{name}.v").write_text(verilog.text(cell))
        print(f"uvera views: {name} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, {len(cell.devices)} devices")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="uvera")
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("views", help="write GDS, CDL, .mag, LEF and Verilog into build/")
    v.add_argument("--cell", action="append", default=[], help="one cell (default: every drawn cell)")
    v.add_argument("--out", default="build")
    a = ap.parse_args(argv)
    if a.cmd == "views":
        views(a.cell or sorted(CELLS), a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
