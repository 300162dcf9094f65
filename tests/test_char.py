"""Characteriser"""
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from uvera.cells import CELLS
from uvera.char import characterise, grid, jobs, liberty, ngspice, search, specify
from uvera.char.deck import Bench, CharError, ramp_points
from uvera.char.libparse import LibertyError, parse

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The row and flop cells as `signoff extract` writes them."""
    out = tmp_path_factory.mktemp("extracted")
    subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
    cells = ["uvera_xor2_1", "uvera_dqcmp_1", "uvera_scff_1"]
    done = subprocess.run(["signoff", "extract", "signoff/uvera.toml", *cells, "--out", str(out / "logs"),
                           "--to", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


# side states and picks

def test_side_states_of_xor():
    found = jobs.side_states("(A&!B) | (!A&B)", "A", ["A", "B"])
    assert found == {"positive_unate": [{"B": 0}], "negative_unate": [{"B": 1}]}


def test_side_states_of_and3_has_one_state():
    found = jobs.side_states("A&B&C", "B", ["A", "B", "C"])
    assert found == {"positive_unate": [{"A": 1, "C": 1}]}


@pytest.mark.parametrize("scores,best", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([3.0, 3.0], 0), ([1.0, 5.0, 2.0], 1)])
def test_slowest_picks_the_largest_in_either_order(scores, best):
    assert jobs.slowest(scores) == best


def test_slowest_refuses_a_missing_delay():
    with pytest.raises(ValueError):
        jobs.slowest([1.0, float("nan")])
    with pytest.raises(ValueError):
        jobs.slowest([])


@pytest.mark.parametrize("values,best", [({"B0": 4.0, "B1": 4.5}, 4.5), ({"B0": 4.5, "B1": 4.0}, 4.5)])
def test_largest_capacitance_state_in_either_order(values, best):
    assert jobs.largest(values) == best


# ramps

def test_ramp_keeps_its_half_swing_times():
    points = ramp_points([(1e-9, 1), (3e-9, 0)], 1.8, 0.5e-9, 0)
    assert np.allclose(points, [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.8), (3e-9, 1.8), (3.5e-9, 0.0)], rtol=1e-12, atol=0)


def test_short_pulse_turns_into_a_triangle_on_the_same_slopes():
    points = ramp_points([(1e-9, 1), (1.1e-9, 0)], 1.8, 0.5e-9, 0)
    t, v = np.array(points).T
    assert np.all(np.diff(t) > 0)
    # the 50% crossings stay those of full ramps: 1.25 ns and 1.35 ns
    rising = np.interp(0.9, v[1:3], t[1:3])
    falling = np.interp(0.9, v[2:4][::-1], t[2:4][::-1])
    assert rising == pytest.approx(1.25e-9) and falling == pytest.approx(1.35e-9)


# the search record

def record(tag="x", steps=4, lo=-100.0, hi=100.0, passes=(1, 0, 1, 1), result=None, bracket=(1, 0), ref=1):
    lines = [f"ref {tag} {ref}", f"window {tag} {lo:g} {hi:g}", f"bracket {tag} {bracket[0]} {bracket[1]}"]
    for n, ok in enumerate(passes[:steps]):
        mid = (lo + hi) / 2
        lines.append(f"step {tag} {n} {mid:g} {ok} 123.4")
        lo, hi = (lo, mid) if ok else (mid, hi)
    lines.append(f"result {tag} {hi if result is None else result:g}")
    return "\n".join(lines) + "\n"


def test_search_record_gives_the_last_passing_value():
    value, width = search.parse(record(), "x", 4)
    assert value == pytest.approx(-37.5) and width == pytest.approx(12.5)


def test_search_one_step_short_fails():
    with pytest.raises(search.SearchError, match="unconverged"):
        search.parse(record(passes=(1, 0, 1)), "x", 4)


@pytest.mark.parametrize("kwargs,match", [
    ({"bracket": (0, 0)}, "bracket"), ({"bracket": (1, 1)}, "bracket"),
    ({"result": 40.0}, "not the last passing"), ({"ref": 0}, "reference")])
def test_search_record_that_does_not_hold_fails(kwargs, match):
    with pytest.raises(search.SearchError, match=match):
        search.parse(record(**kwargs), "x", 4)


def test_search_record_with_a_wrong_midpoint_fails():
    text = record().replace("step x 1 -50 0", "step x 1 -40 0")
    with pytest.raises(search.SearchError, match="midpoint"):
        search.parse(text, "x", 4)


def test_search_record_missing_fails():
    with pytest.raises(search.SearchError, match="incomplete"):
        search.parse("ref x 1\n", "x", 4)


# Liberty reading and grids

def test_liberty_reader_reads_groups_and_tables():
    lib = parse('library ("l") { time_unit : "1ns"; cell ("c") { area : 2.5; pin ("A") { '
                'cell_rise ("t") { index_1("1, 2"); values("3, 4", \\\n "5, 6"); } } } }')
    table = lib.one("cell", "c").one("pin", "A").one("cell_rise")
    assert lib.attrs["time_unit"] == "1ns" and table.numbers("values") == [3, 4, 5, 6]


@pytest.mark.parametrize("text", ['library ("l") { area : ; }', 'library ("l") { a : 1; ', 'library ("l") { x y; }',
                                  'library ("l") { values("1, x"); }'])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        lib = parse(text)
        lib.numbers("values")


def test_grid_comes_from_the_kit_cell_of_the_same_corner():
    tt, ss = grid.grid("uvera_scff_1", TT), grid.grid("uvera_scff_1", SS)
    assert tt.slews[0] == 0.01 and tt.slews[-1] == 1.5 and tt.loads[-1] == pytest.approx(0.162058)
    assert ss.slews[-1] == 5.0 and ss.clock_slews == (0.01, 2.5, 5.0)
    assert grid.grid("uvera_xor2_1", TT).loads[-1] == pytest.approx(0.0769143)


def test_grid_of_a_missing_corner_fails(monkeypatch):
    with pytest.raises(ngspice.SimError, match="unknown corner"):
        grid.grid("uvera_xor2_1", "nokit_025C_1v80")
    grid.grid.cache_clear()
    monkeypatch.setattr(grid, "KIT_LIB", "sky130A/nokit/{corner}.lib")
    with pytest.raises(LibertyError, match="no Liberty"):
        grid.grid("uvera_xor2_1", TT)
    grid.grid.cache_clear()


# plans and budgets

def test_transient_count_is_bounded(extracted):
    bounds = {"uvera_xor2_1": 220, "uvera_dqcmp_1": 220, "uvera_scff_1": 800}
    for corner in (TT, SS):
        for name, bound in bounds.items():
            todo = characterise.plan(CELLS[name](), corner, extracted / f"{name}.spice", "/tmp/unused")
            count = sum(j.planned for j in todo)
            print(f"{name} {corner}: {count} transients in {len(todo)} jobs")
            assert 0 < count <= bound


# failures stop the run and leave no Liberty

def run_main(tmp_path, extracted, names, corners, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    for corner in ngspice.CORNERS:
        (out / f"uvera__{corner}.lib").write_text("stale\n")
    code = characterise.main(names, corners, out=out, root=tmp_path / "char", extracted=extracted)
    return code, capsys.readouterr().err, out


def test_garbled_netlist_stops_with_no_liberty(tmp_path, extracted, capsys):
    bad = tmp_path / "ext"
    shutil.copytree(extracted, bad)
    text = (bad / "uvera_xor2_1.spice").read_text()
    (bad / "uvera_xor2_1.spice").write_text(text.replace(".subckt uvera_xor2_1", ".subckt uvera_xor2_1 w=1"))
    code, err, out = run_main(tmp_path, bad, ["uvera_xor2_1"], [TT], capsys)
    assert code == 1 and "uvera_xor2_1 at tt_025C_1v80, job plan" in err and "garbled" in err
    assert not (out / f"uvera__{TT}.lib").exists()


def test_missing_netlist_stops_with_no_liberty(tmp_path, extracted, capsys):
    code, err, out = run_main(tmp_path, tmp_path / "none", ["uvera_dqcmp_1"], [SS], capsys)
    assert code == 1 and "uvera_dqcmp_1 at ss_100C_1v60, job plan" in err and "netlist missing" in err
    assert not (out / f"uvera__{SS}.lib").exists()


def test_missing_corner_stops_with_no_liberty(tmp_path, extracted, capsys):
    code, err, out = run_main(tmp_path, extracted, ["uvera_xor2_1"], ["nokit_025C_1v80"], capsys)
    assert code == 1 and "nokit_025C_1v80" in err


def test_simulation_error_in_a_worker_names_the_job(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    bad = tmp_path / "bad.spice"
    bad.write_text((extracted / "uvera_xor2_1.spice").read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    bench.netlist = bad
    job = jobs.Leakage(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]())
    with pytest.raises(CharError) as e:
        characterise.run_jobs([job], 1, log=lambda *a: None)
    assert "uvera_xor2_1 at tt_025C_1v80, job leakage" in str(e.value) and "ngspice failed" in str(e.value)


def test_failed_measure_names_the_job(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    job = jobs.Capacitance(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]())
    body = [bench.instance(), *bench.supplies(), "va a 0 dc 0", "vb b 0 dc 0"]
    with pytest.raises(CharError, match="job capacitance: .*measure"):
        job.simulate(body, ["tran 1e-11 1e-9", "meas tran q when v(x)=5 rise=1"])


# hand checks of the figures signoff compares only within a factor of 1.35

def test_pin_capacitance_equals_gate_and_wire_capacitance(tmp_path, extracted):
    """Charge over swing of A against the devices' gate capacitance at both
    levels of A (an operating point) plus A's wire capacitance in the netlist."""
    netlist = extracted / "uvera_xor2_1.spice"
    bench = Bench("uvera_xor2_1", netlist, TT)
    caps = jobs.Capacitance(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]()).run()
    text = netlist.read_text()
    gates = [(f[0].lower(), f[5]) for f in map(str.split, text.splitlines()) if f and f[0][0] == "X" and f[2] == "A"]
    wire = sum(float(f[3]) for f in map(str.split, text.splitlines()) if f and f[0].startswith("Cw") and "A" in f[1:3])
    control = []
    for level in (0, bench.vdd):
        control += [f"alter va dc = {level}", "op"]
        control += [f"print @m.xdut.{x}.m{model}[{p}]" for x, model in gates for p in ("cgg", "cgso", "cgdo")]
    log = ngspice.run(bench.deck("gate capacitance", [bench.instance(), *bench.supplies(), "va a 0 dc 0",
                                                      "vb b 0 dc 0"], control), tmp_path / "op", "op")
    values = [float(v) for v in re.findall(r"^@m\S+ = (\S+)", log, re.M)]
    assert len(values) == 2 * 3 * len(gates) == 24
    hand = (sum(values) / 2 + wire) / 1e-12
    measured = caps["A"]["states"]["B0"]
    print(f"A: charge over swing {measured[0]:.5f}/{measured[1]:.5f} pF, gate + wire {hand:.5f} pF")
    # the switching drains add Miller charge, so the measure sits a little above
    for value in measured:
        assert hand < value < 1.15 * hand


def test_internal_energy_equals_an_integration_of_the_same_transient(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    g = grid.grid("uvera_xor2_1", TT)
    job = jobs.CombinationalArc(bench, g, tmp_path, "A", "X", "positive_unate", [{"B": 0}])
    lines, window = job.point("h", g.slews[2], g.loads[3])
    t1 = 0.1e-9
    wave = ["set wr_singlescale", "set wr_vecnames", "wrdata supply.txt i(vvpwr) i(vvpb)"]
    log = job.simulate(job.body(), ["alter vb dc = 0"] + lines[:-1] + wave + lines[-1:])
    v = ngspice.measures(log, ["e1_h_p", "e1_h_b", "e2_h_p", "e2_h_b"])
    w = ngspice.read_wrdata(job.folder / "supply.txt", ["i(vvpwr)", "i(vvpb)"])
    for name, (a, b) in (("e1_h", (t1, t1 + window)), ("e2_h", (t1 + window, t1 + 2 * window))):
        keep = (w["time"] >= a) & (w["time"] <= b)
        current = w["i(vvpwr)"] + w["i(vvpb)"]
        hand = -bench.vdd * np.trapezoid(current[keep], w["time"][keep])
        measured = bench.joules(v, name)
        print(f"{name}: meas integ {measured:.4e} J, numpy {hand:.4e} J")
        assert measured == pytest.approx(hand, rel=0.01)


def test_leakage_equals_a_plain_operating_point(tmp_path, extracted):
    bench = Bench("uvera_xor2_1", extracted / "uvera_xor2_1.spice", TT)
    found = jobs.Leakage(bench, grid.grid("uvera_xor2_1", TT), tmp_path, CELLS["uvera_xor2_1"]()).run()
    for state, watts in zip(found["states"], found["watts"]):
        body = [bench.instance(), *bench.supplies()] + [f"v{p.lower()} {p.lower()} 0 dc {lvl * bench.vdd:g}"
                                                        for p, lvl in state.items()]
        log = ngspice.run(bench.deck("leakage", body, ["op", "let lk = i(vvpwr) + i(vvpb)", "print lk"]),
                          tmp_path / "one", "op")
        current = ngspice.measures(log, ["lk"])["lk"]
        print(state, watts, -bench.vdd * current)
        assert watts == pytest.approx(-bench.vdd * current, rel=0.01)


# the written library

def figures(cell):
    slews, loads = [0.01 * k for k in range(1, 8)], [0.001 * k for k in range(1, 8)]
    table = [[i + j / 10 for j in range(7)] for i in range(7)]
    return {"slews": slews, "loads": loads, "clock_slews": [0.01, 0.5, 1.5], "data_slews": [0.01, 0.5, 1.5],
            "leakage": {"states": [{"A": 0, "B": 0}, {"A": 1, "B": 1}], "watts": [1e-11, 3e-11]},
            "capacitance": {"A": {"rise": 0.004, "fall": 0.002}, "B": {"rise": 0.003, "fall": 0.003}},
            "arcs": [{"pin": p, "out": "X", "sense": s, "type": "combinational", "cell_rise": table,
                      "cell_fall": table, "rise_transition": table, "fall_transition": table}
                     for p in "AB" for s in ("positive_unate", "negative_unate")],
            "output_energy": [{"pin": p, "out": "X", "rise": table, "fall": table} for p in "AB"]}


def test_library_round_trip():
    cell = CELLS["uvera_xor2_1"]()
    text = liberty.library(TT, [(cell, figures(cell))])
    assert text.splitlines()[0].startswith("/* generated by uvera.char.liberty")
    lib = parse(text[text.index("library"):])
    got = lib.one("cell", "uvera_xor2_1")
    assert float(got.attrs["cell_leakage_power"]) == pytest.approx(0.02)
    assert [g.attrs["when"] for g in got.find("leakage_power")] == ["!A&!B", "A&B"]
    assert float(got.one("pin", "A").attrs["capacitance"]) == pytest.approx(0.003)
    rise = got.one("pin", "X").find("timing")[0].one("cell_rise").numbers("values")
    assert rise[8] == pytest.approx(1.1) and len(rise) == 49
    assert lib.attrs["slew_lower_threshold_pct_rise"] == "20" and lib.attrs["input_threshold_pct_fall"] == "50"


@pytest.mark.parametrize("corner", [TT, SS])
def test_committed_library_holds_every_drawn_cell(corner):
    lib = parse((ROOT / f"views/lib/uvera__{corner}.lib").read_text().split("\n", 1)[1])
    assert sorted(c.name for c in lib.find("cell")) == sorted(CELLS)
    dq = lib.one("cell", "uvera_dqcmp_1")
    q, d = (float(dq.one("pin", p).attrs["capacitance"]) for p in ("Q", "D"))
    print(f"{corner}: dqcmp_1 Q {q * 1e3:.3f} fF, D {d * 1e3:.3f} fF")
    assert q < d


def spec_lib(setup_rise, setup_fall):
    table = '("del_1_7_7") { index_1("0.01, 0.02"); index_2("0.001, 0.0024, 0.004"); values("1, 2, 3", "4, 5, 6"); }'
    return parse(f'library ("l") {{ cell ("uvera_scff_1") {{ pin ("D") {{ timing () {{ related_pin : "CLK"; '
                 f'timing_type : "setup_rising"; rise_constraint ("v") {{ values("{setup_rise}, 9"); }} '
                 f'fall_constraint ("v") {{ values("{setup_fall}, 9"); }} }} }} pin ("Q") {{ timing () {{ '
                 f'related_pin : "CLK"; timing_type : "rising_edge"; cell_rise {table} cell_fall {table} }} }} }} }}')


@pytest.mark.parametrize("rise,fall", [(0.3, 0.2), (0.2, 0.3)])
def test_specify_takes_the_worse_setup_and_the_named_load(rise, fall):
    delays, note = specify.delays(CELLS["uvera_scff_1"](), spec_lib(rise, fall))
    assert delays[("CLK", "D", "setup_rising")] == 0.3
    assert delays[("CLK", "Q", "rising_edge")] == (2.0, 2.0)
    assert "load 0.0024 pF" in note and "slew 0.01 ns" in note


def only_job(monkeypatch, name, netlist=None):
    """Cut the plan down to one job, on another netlist if given."""
    real = characterise.plan

    def plan(cell, corner, path, root):
        job = [j for j in real(cell, corner, path, root) if j.name == name][0]
        if netlist is not None:
            job.bench.netlist = netlist
        return [job]
    monkeypatch.setattr(characterise, "plan", plan)


def test_failed_measure_stops_with_no_liberty(tmp_path, extracted, capsys, monkeypatch):
    only_job(monkeypatch, "arc_A_positive")
    # windows too short for X to cross its thresholds
    monkeypatch.setattr(jobs, "PACE", {"tt": (1e-12, 0.0, 1e-12), "ss": (1e-12, 0.0, 1e-12)})
    code, err, out = run_main(tmp_path, extracted, ["uvera_xor2_1"], [TT], capsys)
    assert code == 1 and "uvera_xor2_1 at tt_025C_1v80, job arc_A_positive" in err and "measure" in err
    assert not (out / f"uvera__{TT}.lib").exists()


def test_simulation_error_stops_with_no_liberty(tmp_path, extracted, capsys, monkeypatch):
    bad = tmp_path / "bad.spice"
    bad.write_text((extracted / "uvera_dqcmp_1.spice").read_text().replace("pfet_01v8_hvt", "nokit_pfet"))
    only_job(monkeypatch, "capacitance", bad)
    code, err, out = run_main(tmp_path, extracted, ["uvera_dqcmp_1"], [SS], capsys)
    assert code == 1 and "uvera_dqcmp_1 at ss_100C_1v60, job capacitance" in err and "ngspice failed" in err
    assert not (out / f"uvera__{SS}.lib").exists()
