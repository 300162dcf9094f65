"""uvera_ddcg_1: layout, gate bench and its judge"""
import pathlib
import sys

import numpy as np
import pytest

from uvera.cells import CELLS, DATA_GATED, PLANNED, STORAGE, ddcg, scff
from uvera.char import ngspice
from uvera.layout.grid import Router
from uvera.studies.bench import FlopBench
from uvera.tech import template as T

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "ddcg"))
import gate  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
PENDING = ROOT / "signoff" / "pending"

# listed misses: GCK runts the boundary probes find, by corner, and their row in signoff/pending
BOUNDARY_MISSES = {
    "ss_100C_1v60": ["GCK peaks at"],
}


def test_the_core_is_scff_1_on_the_gated_clock():
    core = {d.name: d for d in ddcg.scff_core()}
    for d in scff.schematic():
        assert core[d.name].g == ("GCK" if d.g == "CLK" else d.g)
    assert not any("CLK" in (d.d, d.g, d.s) for d in core.values())


def test_clk_drives_only_the_gate():
    loads = sorted(d.name for d in ddcg.schematic() if d.g == "CLK")
    print(f"CLK gates: {loads}")
    assert loads == ["M43", "M47", "M54", "M57"]
    assert not any("CLK" in (d.d, d.s) for d in ddcg.schematic())


def test_the_committed_route_file_fits():
    cell = CELLS[ddcg.NAME]()
    committed = (scff.ROUTES / f"{ddcg.NAME}.route").read_text()
    assert cell.routes_text == committed
    routes, signatures = Router.load(committed)
    assert {"CLK", "D", "Q", "GCK", "GCKB", "EL", "ENB"} <= set(signatures)


def test_area_and_lists():
    cell = CELLS[ddcg.NAME]()
    area = cell.width * cell.height / 1e6
    print(f"{ddcg.NAME}: {cell.width // T.SITE_W} sites, {area:.2f} um2")
    assert cell.site == T.DBL_SITE and cell.height == T.DBL_H
    assert STORAGE[ddcg.NAME] == ("EL", "ELB", "GCKB", "GCK") + scff.STORAGE
    assert ddcg.NAME in DATA_GATED and ddcg.NAME not in PLANNED


# the gate bench's judge

def wave(peaks, period=4e-9, vdd=1.8, points=400):
    """Time and a GCK with one half-sine pulse of each peak (share of vdd) after each edge."""
    edges = [period * (k + 1) for k in range(len(peaks))]
    t = np.linspace(0, period * (len(peaks) + 1), points * (len(peaks) + 1))
    gck = np.zeros_like(t)
    for e, p in zip(edges, peaks):
        inside = (t >= e) & (t <= e + period / 2)
        gck[inside] = p * vdd * np.sin(np.pi * (t[inside] - e) / (period / 2))
    return t, gck, edges


def test_a_quiet_edge_just_under_the_runt_limit_passes_and_just_over_fails():
    for peak, runt in ((0.0999, False), (0.1001, True)):
        t, gck, edges = wave([peak])
        q = np.zeros_like(t)
        rows, faults = gate.judge(t, q, q, gck, [gate.Edge(edges[0], False, "quiet")], 1.8, 4e-9)
        print(f"peak {peak}: {faults}")
        assert bool(faults) == runt


def test_a_pulse_just_under_full_is_a_runt():
    t, gck, edges = wave([0.8999])
    q = np.zeros_like(t)
    rows, faults = gate.judge(t, q, q, gck, [gate.Edge(edges[0], None, "either")], 1.8, 4e-9)
    assert any("GCK peaks" in f for f in faults)
    t, gck, edges = wave([0.9001])
    rows, faults = gate.judge(t, np.full_like(t, 1.8), np.full_like(t, 1.8), gck,
                              [gate.Edge(edges[0], True, "fires")], 1.8, 4e-9)
    assert faults == []


def test_a_late_d_taken_twice_or_never_fails():
    for peaks in ((0.0, 0.0), (1.0, 1.0)):
        t, gck, edges = wave(peaks)
        q = np.zeros_like(t)
        labels = [gate.Edge(edges[0], None, "D rising -5.0 ps from the edge"),
                  gate.Edge(edges[1], None, "the edge after D rising -5.0 ps from the edge")]
        rows, faults = gate.judge(t, q, q, gck, labels, 1.8, 4e-9)
        assert any("not once" in f for f in faults), peaks


def test_a_judge_without_samples_after_an_edge_fails():
    t, gck, edges = wave([0.0])
    q = np.zeros_like(t)
    with pytest.raises(ValueError):
        gate.judge(t, q, q, gck, [gate.Edge(t[-1] + 1e-9, False, "late")], 1.8, 4e-9)


def test_a_garbled_gate_log_fails(tmp_path):
    bench = FlopBench(ddcg.NAME, "* empty", "tt_025C_1v80", tmp_path)
    (tmp_path / "runt.txt").write_text("time v(clk)\n0 0\n1e-9 garbled\n")
    with pytest.raises(ngspice.SimError):
        ngspice.read_wrdata(tmp_path / "runt.txt", ["v(clk)"])
    with pytest.raises(ngspice.SimError):
        gate.Runt(bench, near=(), shares=(0.5,)).run()


# the gate at schematic level

@pytest.mark.parametrize("corner", CORNERS)
def test_the_gate_meets_its_energy_budget(corner, tmp_path):
    out = gate.energy(corner, tmp_path)
    print(f"{corner}: held {out['e_held_fj']:.2f} fJ against {gate.BUDGET_FJ[corner]:.1f} fJ, "
          f"CLK {out['clk_cap_ff']:.3f} fF")
    assert 0 < out["e_held_fj"] <= gate.BUDGET_FJ[corner]


@pytest.fixture(scope="module", params=CORNERS)
def boundaries(request, tmp_path_factory):
    """The gate bench and the latest D each rising edge takes, for D rising and falling, at one corner."""
    corner = request.param
    vdd = ngspice.corner(corner)[2]
    bench = FlopBench(ddcg.NAME, gate.netlist(vdd), corner, tmp_path_factory.mktemp(f"boundary_{corner}"))
    found = {rising: gate.boundary(bench, rising) for rising in (True, False)}
    print(f"{corner}: latest D rising {found[True] * 1e12:.1f} ps, falling {found[False] * 1e12:.1f} ps")
    return corner, bench, found


def test_the_late_d_boundary_holds_5ps_either_side(boundaries):
    corner, bench, found = boundaries
    for rising, edge in found.items():
        rows, faults = gate.Runt(bench, near=((edge - 5e-12, rising), (edge + 5e-12, rising)), shares=()).run(
            f"either_side_{int(rising)}")
        taken = [r[2] for r in rows if r[0].startswith("D ")]
        print(f"{corner}: D {'rising' if rising else 'falling'} 5 ps before taken={taken[0]}, 5 ps after taken={taken[1]}")
        assert taken == [True, False] and faults == []


def test_no_runt_but_the_listed_boundary_probes(boundaries):
    # the schedule of tests/cases/ddcg/gate.txt: D at 10%, 50%, 90% of the high phase, from 60 ps
    # before to 60 ps after the edge, then within 20 ps of the latest D each edge takes
    corner, bench, found = boundaries
    rows, faults = gate.Runt(bench, near=gate.schedule_near(found)).run("schedule")
    for what, peak, fired, ok in rows:
        print(f"{corner}: {what}: GCK {peak}% fired={int(fired)} q_ok={int(ok)}")
    assert [f for f in faults if gate.PROBE not in f] == []
    probes = [f for f in faults if gate.PROBE in f]
    expected = BOUNDARY_MISSES.get(corner, [])
    # A listed miss stays a case: it fails as soon as its faults change kind or vanish.
    assert [f for f in probes if not any(e in f for e in expected)] == []
    assert bool(probes) == bool(expected)
    if expected:
        assert "miss:ddcg_gate:boundary_runt " in PENDING.read_text()


def test_every_deck_of_the_cell_starts_it_defined(tmp_path):
    from uvera.char.deck import Bench
    net = tmp_path / "cell.spice"
    net.write_text(f".subckt {ddcg.NAME} CLK D VGND VNB VPB VPWR Q\nXM1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    deck = Bench(ddcg.NAME, net, "ss_100C_1v60").deck("t", ["xdut clk d vgnd vnb vpb vpwr q uvera_ddcg_1"], [])
    assert ".ic v(xdut.qn)=1.6" in deck
    # the copies of the leakage job are driven into their states instead
    assert ".ic" not in Bench(ddcg.NAME, net, "ss_100C_1v60").deck("t", ["xdut0 a b uvera_ddcg_1"], [])
    flop = FlopBench(ddcg.NAME, "", "tt_025C_1v80", tmp_path).deck("t", [], [])
    assert ".ic v(xdut.qn)=1.8" in flop
    assert ".ic" not in FlopBench("uvera_scff_1", "", "tt_025C_1v80", tmp_path).deck("t", [], [])
