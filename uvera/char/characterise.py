"""Characterisation runs and libraries"""
import concurrent.futures as futures
import json
import pathlib
import resource
import sys
import time

import numpy as np

from uvera.cells import CELLS
from uvera.char import jobs, liberty, ngspice
from uvera.char.deck import Bench, CharError
from uvera.char.grid import grid as kit_grid
from uvera.char.libparse import LibertyError

PF, NS = 1e-12, 1e-9


def plan(cell, corner, netlist, root):
    """Every job of one cell at one corner."""
    bench = Bench(cell.name, netlist, corner)
    grid = kit_grid(cell.name, corner)
    folder = pathlib.Path(root) / corner / cell.name
    found = [jobs.Capacitance(bench, grid, folder, cell), jobs.Leakage(bench, grid, folder, cell)]
    if cell.sequential is None:
        ins = [p for p in cell.port_order() if cell.pins.get(p) == "input"]
        for out, function in cell.function.items():
            for pin in ins:
                for sense, states in jobs.side_states(function, pin, ins).items():
                    found.append(jobs.CombinationalArc(bench, grid, folder, pin, out, sense, states))
    else:
        found.append(jobs.ClockToQ(bench, grid, folder))
        found += [jobs.Constraint(bench, grid, folder, c, e) for c in ("setup", "hold") for e in ("rise", "fall")]
        found += [jobs.PulseWidth(bench, grid, folder, level) for level in ("high", "low")]
        found += [jobs.InputEnergy(bench, grid, folder, pin) for pin in ("CLK", "D")]
    return found


def execute(job):
    """Run one job in a worker; returns its result, transients and CPU seconds of ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = job.run()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if job.transients > job.planned or (not job.bounded and job.transients != job.planned):
        raise job.fail(f"ran {job.transients} transients, planned {'at most ' * job.bounded}{job.planned}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, job.transients, cpu


def run_jobs(todo, workers, log=print):
    """Run jobs longest first; the first failure stops the rest and is raised."""
    todo = sorted(todo, key=lambda j: -j.weight)
    done = {}
    with futures.ProcessPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(execute, job): job for job in todo}
        try:
            for k, fut in enumerate(futures.as_completed(running), 1):
                job = running[fut]
                result, count, cpu = fut.result()
                done[job.bench.cell, job.bench.corner, job.name] = (result, count, cpu)
                log(f"uvera char: [{k}/{len(todo)}] {job.bench.cell} {job.bench.corner} {job.name}: "
                    f"{count} transients, {cpu:.1f} s CPU")
        except BaseException:
            for fut in running:
                fut.cancel()
            raise
    return done


def assemble(cell, corner, results):
    """Liberty figures of one cell from its job results: units ns, pF and pJ;
    energies less leakage over their window and less the load's C*V^2."""
    process, temp, vdd = ngspice.corner(corner)
    g = kit_grid(cell.name, corner)
    get = lambda name: results[cell.name, corner, name][0]
    leak = get("leakage")
    leak_w = float(np.mean(leak["watts"]))
    loads = np.array(g.loads)

    def internal(raw, windows, rising):
        raw, windows = np.array(raw), np.array(windows)
        energy = raw - leak_w * windows
        if rising:
            energy = energy - loads[None, :] * PF * vdd ** 2
        return energy / PF

    figures = {"slews": list(g.slews), "loads": list(g.loads), "clock_slews": list(g.clock_slews),
               "data_slews": list(g.data_slews), "leakage": leak,
               "capacitance": {p: {"rise": v["rise"], "fall": v["fall"]} for p, v in get("capacitance").items()},
               "arcs": [], "output_energy": []}
    if cell.sequential is None:
        per_pin = {}
        for (name, c, job), (result, *_r) in sorted(results.items()):
            if name != cell.name or c != corner or not job.startswith("arc_"):
                continue
            windows = [[result["window_s"][f"{i}_{j}"] for j in range(7)] for i in range(7)]
            arc = {k: result[k] for k in ("pin", "out", "sense", "cell_rise", "cell_fall",
                                          "rise_transition", "fall_transition")}
            figures["arcs"].append({**arc, "type": "combinational", "state": result["state"]})
            per_pin.setdefault((result["pin"], result["out"]), []).append(
                (internal(result["energy_rise"], windows, True), internal(result["energy_fall"], windows, False)))
        # both senses of an input happen alike: their energies are averaged
        for (pin, out), pairs in per_pin.items():
            figures["output_energy"].append({"pin": pin, "out": out,
                                             "rise": np.mean([p[0] for p in pairs], axis=0).tolist(),
                                             "fall": np.mean([p[1] for p in pairs], axis=0).tolist()})
    else:
        clock, data = cell.sequential["clock"], cell.sequential["data"]
        out = [p for p, d in cell.pins.items() if d == "output"][0]
        cq = get("clk_to_q")
        windows = [[cq["window_s"][f"{i}_{j}"] for j in range(7)] for i in range(7)]
        figures["arcs"].append({"pin": clock, "out": out, "sense": "non_unate", "type": "rising_edge",
                                **{k: cq[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        # D's energy in each CLK state, each group under its `when`
        figures["input_energy"] = {}
        for pin, groups in ((clock, {None: "energy"}), (data, {f"!{clock}": "low", clock: "high"})):
            e = get(f"energy_{pin}")
            w = np.array(e["window_s"])
            figures["input_energy"][pin] = [
                {"when": when, **{way: ((np.array(e[f"{key}_{way}"]) - leak_w * w) / PF).tolist()
                                  for way in ("rise", "fall")}} for when, key in groups.items()]
        # a capture's CLK rise is CLK's held rise and Q's arc; the fall after it adds to the arc
        held_rise = np.array(figures["input_energy"][clock][0]["rise"])[:, None]
        after = {way: np.array(get(f"energy_{clock}")[f"after_{way}"])[:, None] / PF for way in ("rise", "fall")}
        figures["output_energy"].append({"pin": clock, "out": out, **{
            way: (internal(cq[f"energy_{way}"], windows, way == "rise") - held_rise + after[way]).tolist()
            for way in ("rise", "fall")}})
        figures["constraints"] = {c: {e: get(f"{c}_{e}")["values"] for e in ("rise", "fall")}
                                  for c in ("setup", "hold")}
        figures["pulse"] = {level: get(f"pulse_{level}")["values"] for level in ("high", "low")}
    return figures


def characterise(names, corners, root="build/char", extracted="build/extracted", workers=None, log=print):
    """Run every job of the cells at the corners and write each cell's figures."""
    cells = {}
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"uvera char: no drawn cell {name!r}")
        cells[name] = CELLS[name]()
    todo = []
    for corner in corners:
        for name, cell in cells.items():
            try:
                todo += plan(cell, corner, pathlib.Path(extracted) / f"{name}.spice", root)
            except (ngspice.SimError, LibertyError) as e:
                raise CharError(name, corner, "plan", str(e)) from None
    workers = workers or ngspice.cores()
    log(f"uvera char: {len(todo)} jobs, at most {sum(j.planned for j in todo)} transients, {workers} workers")
    start = time.time()
    results = run_jobs(todo, workers, log)
    for corner in corners:
        for name, cell in cells.items():
            mine = {k: v for k, v in results.items() if k[0] == name and k[1] == corner}
            figures = assemble(cell, corner, results)
            count = sum(v[1] for v in mine.values())
            cpu = sum(v[2] for v in mine.values())
            figures["budget"] = {"transients": count, "cpu_s": round(cpu, 1),
                                 "jobs": {k[2]: [v[1], round(v[2], 1)] for k, v in sorted(mine.items())}}
            path = pathlib.Path(root) / corner / name / "figures.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(figures, indent=1) + "\n")
            log(f"uvera char: {name} {corner}: {count} transients, {cpu:.0f} s CPU")
    log(f"uvera char: done in {time.time() - start:.0f} s")


def write_libraries(names, corners, root="build/char", out="build/views/lib"):
    """Whole libraries from the cells' figures; any cell missing stops the corner."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells = []
        for name in names:
            path = pathlib.Path(root) / corner / name / "figures.json"
            if not path.is_file():
                raise CharError(name, corner, "library", f"no figures at {path}: run make char first")
            cells.append((CELLS[name](), json.loads(path.read_text())))
        target = out / f"uvera__{corner}.lib"
        target.write_text(liberty.library(corner, cells))
        print(f"uvera char: wrote {target}")


def main(names, corners, workers=None, out="build/views/lib", root="build/char", extracted="build/extracted"):
    """Characterise `names` at `corners`, then write each corner's whole library
    from the figures of every drawn cell."""
    for corner in corners:
        if corner not in ngspice.CORNERS:
            print(f"uvera char: unknown corner {corner!r}; no Liberty written", file=sys.stderr)
            return 1
        # drop the old library first, so a failed run leaves none behind
        pathlib.Path(out, f"uvera__{corner}.lib").unlink(missing_ok=True)
    try:
        characterise(names, corners, root=root, extracted=extracted, workers=workers)
        write_libraries(sorted(CELLS), corners, root=root, out=out)
    except CharError as e:
        print(f"uvera char: {e}; no Liberty written", file=sys.stderr)
        return 1
    return 0
