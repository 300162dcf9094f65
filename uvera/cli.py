"""uvera command line"""
import argparse
import importlib
import os
import pathlib
import sys

from uvera.cells import CELLS, DATA_GATED, STORAGE
from uvera.char import ngspice, specify
from uvera.geom import gds, mag
from uvera.studies import retention
from uvera.studies.bench import FlopBench
from uvera.views import cdl, datasheet, lef, verilog


def views(names, out):
    out = pathlib.Path(out)
    for sub in ("gds", "views/cdl", "views/mag", "views/lef", "views/verilog", "views/doc"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    (out / "views/lef/uvera_site.lef").write_text(lef.site_text())
    lib = specify.read()
    libs = datasheet.libraries()
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"uvera views: no drawn cell {name!r} (drawn: {', '.join(sorted(CELLS))})")
        cell = CELLS[name]()
        gds.write(cell, out / "gds" / f"{name}.gds")
        (out / "views/cdl" / f"{name}.cdl").write_text(cdl.text(cell))
        mag.write(cell, out / "views/mag" / f"{name}.mag")
        (out / "views/lef" / f"{name}.lef").write_text(lef.text(cell))
        delays, source = specify.delays(cell, lib)
        (out / "views/verilog" / f"{name}.v").write_text(verilog.text(cell, delays, source))
        (out / "views/doc" / f"{name}.md").write_text(datasheet.text(cell, libs))
        print(f"uvera views: {name} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, {len(cell.devices)} devices")


def route(names, keep=False, again=()):
    """Route each flop and write its route file beside the cell source; with keep,
    only the nets the committed file no longer fits, and those named again, are routed again."""
    from uvera.cells import FLOPS, scff
    if again and not keep:
        raise SystemExit("uvera route: --again names nets to route again over a kept file, so it needs --keep")
    routed = FLOPS
    for name in names:
        if name not in routed:
            raise SystemExit(f"uvera route: {name!r} is no routed cell (routed: {', '.join(sorted(routed))})")
        cell = routed[name](routes=keep, reroute=again)
        path = scff.ROUTES / f"{name}.route"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell.routes_text)
        print(f"uvera route: {name} -> {path}")


def signoff_env():
    """Corner, netlist, header and folder of a signoff [[bench]] command, from its environment."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SystemExit(f"uvera bench: not run by signoff ({', '.join(missing)} unset)")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = ngspice.corner(corner)[2]
    if abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
        raise SystemExit(f"uvera bench: corner {corner} is {vdd} V, signoff says {os.environ['SIGNOFF_VDD']} V")
    return (corner, f".include {os.environ['SIGNOFF_NETLIST']}", [f".include {os.environ['SIGNOFF_HEADER']}"],
            os.environ["SIGNOFF_DIR"])


def signoff_bench(cell):
    """A flop testbench inside a signoff [[bench]] command."""
    corner, netlist, header, folder = signoff_env()
    return FlopBench(cell, netlist, corner, folder, header=header)


# benches that set a Liberty figure against a simulation of their own
LIBERTY_BENCHES = {"recheck": "constraints in unhurried frames", "pincap": "pin capacitance in every state",
                   "cycle": "cycle energy against the Liberty"}


def bench(kind, cell):
    if cell not in STORAGE:
        raise SystemExit(f"uvera bench: {cell} is no drawn flop")
    if kind == "clock":
        from uvera.studies import clock
        corner, netlist, header, folder = signoff_env()
        print(f"uvera bench: clock of {cell} at {corner}", file=sys.stderr)
        out = clock.figures(cell, netlist, corner, folder, header, kit=clock.extracted_kit("build/extracted"),
                            period=clock.BENCH_PERIOD, gated=True)
        print("\n".join(clock.report(out)))
        return 0
    if kind == "retention":
        print(f"uvera bench: retention of {cell} at {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)
        result = retention.Retention(signoff_bench(cell), STORAGE[cell], both_reaches=cell in DATA_GATED).run()
        print("\n".join(retention.report(result)))
        print(f"worst: {result.worst}; failed checks: {len(result.failed)}", file=sys.stderr)
        return 0
    if kind == "stress":
        from uvera.studies import stress
        corner, netlist, header, folder = signoff_env()
        print(f"uvera bench: device stress of {cell} at {corner}", file=sys.stderr)
        path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        if not path.is_file():
            raise ngspice.SimError(f"netlist missing: {path}")
        devices = stress.device_nets(CELLS[cell]().devices, path.read_text(), cell)
        bench = FlopBench(cell, netlist, corner, folder, header=header)
        share, vth = stress.Workload(bench, devices).run()
        print("\n".join(stress.report(share, vth)))
        return 0
    if kind in LIBERTY_BENCHES:
        study = importlib.import_module(f"uvera.studies.{kind}")
        corner, _netlist, header, folder = signoff_env()
        print(f"uvera bench: {LIBERTY_BENCHES[kind]} of {cell} at {corner}", file=sys.stderr)
        found = study.figures(cell, os.environ["SIGNOFF_NETLIST"], corner, folder, study.LIBRARY.format(corner=corner),
                              header=header, log=lambda m: print(m, file=sys.stderr))
        print("\n".join(study.report(found)))
        return 0
    raise SystemExit(f"uvera bench: unknown bench {kind!r}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="uvera")
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("views", help="write GDS, CDL, .mag, LEF and Verilog into build/")
    v.add_argument("--cell", action="append", default=[], help="one cell (default: every drawn cell)")
    v.add_argument("--out", default="build")
    r = sub.add_parser("route", help="route cells and write their route files")
    r.add_argument("--cell", action="append", required=True)
    r.add_argument("--keep", action="store_true", help="keep the committed routes that still fit")
    r.add_argument("--again", action="append", default=[], help="with --keep, a net to route again all the same")
    st = sub.add_parser("study", help="rerun a study of uvera_scff_1 and rewrite what it reports")
    st.add_argument("what", nargs="?", default="readings", choices=["readings", "clock", "stress"],
                    help="readings: schematic readings and sizing (its figures file); clock: reports/clock.md; "
                         "stress: reports/stress.md")
    sub.add_parser("cells", help="print the drawn cells")
    rl = sub.add_parser("rails", help="check a block's followpins against its rows and flops")
    rl.add_argument("dump")
    rl.add_argument("--placed", action="store_true", help="the cells are placed: check their rails too")
    c = sub.add_parser("char", help="characterise cells from their extracted netlists and write the Liberty")
    c.add_argument("--cell", action="append", default=[], help="one cell (default: every drawn cell)")
    c.add_argument("--corner", action="append", default=[], help="one corner (default: every corner)")
    c.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the usable cores)")
    u = sub.add_parser("update-views", help="commit build/views into views/, the Liberty first")
    u.add_argument("--root", default=".", help="the project folder (default: here)")
    b = sub.add_parser("bench", help="a testbench run by signoff [[bench]]")
    b.add_argument("kind", choices=["clock", "retention", "stress", *LIBERTY_BENCHES])
    b.add_argument("cell")
    a = ap.parse_args(argv)
    if a.cmd == "views":
        views(a.cell or sorted(CELLS), a.out)
    elif a.cmd == "study" and a.what == "stress":
        from uvera.studies import stressreport
        return stressreport.main()
    elif a.cmd == "study" and a.what == "clock":
        from uvera.studies import clockreport
        return clockreport.main()
    elif a.cmd == "study":
        from uvera.studies import readings
        readings.main()
    elif a.cmd == "route":
        route(a.cell, a.keep, a.again)
    elif a.cmd == "rails":
        from uvera.block import rails
        return rails.main(a.dump, a.placed)
    elif a.cmd == "cells":
        print(" ".join(sorted(CELLS)))
    elif a.cmd == "char":
        from uvera.char import characterise
        return characterise.main(a.cell or sorted(CELLS), a.corner or list(ngspice.CORNERS), a.workers)
    elif a.cmd == "update-views":
        from uvera.views import update
        try:
            update.update(a.root)
        except update.UpdateError as e:
            print(f"uvera update-views: {e}", file=sys.stderr)
            return 1
    elif a.cmd == "bench":
        try:
            return bench(a.kind, a.cell)
        except (ngspice.SimError, ValueError, RuntimeError) as e:
            print(f"uvera bench: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
