"""uvera_scff_1 at schematic level: the chosen reading and the rejected one"""
import pathlib
import shutil
import subprocess
import sys

import pytest

from uvera.cells import scff
from uvera.studies import retention
from uvera.studies.bench import FlopBench, schematic_netlist
from uvera.studies.function import Contention, Function, Quiet

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# a node held by feedback moves far less than this in 100 us; the row itself is 10%
HELD_PCT = 1.0
# crowbar charge of a node as a share of the charge it moves; a keeper that fights a write passes 1
CROWBAR_MAX = 0.5


def chosen(corner, folder):
    return FlopBench("uvera_scff_1", schematic_netlist("uvera_scff_1", scff.schematic()), corner, folder)


def inner_nodes(devices):
    return sorted({n for d in devices for n in (d.d, d.g, d.s)} - {"CLK", "D", "Q", "VPWR", "VGND"})


@pytest.mark.parametrize("corner", CORNERS)
def test_chosen_reading_function(corner, tmp_path):
    errors = Function(chosen(corner, tmp_path)).run()
    print(f"{corner}: {Function.cycles} random cycles, {len(errors)} errors")
    assert errors == []


@pytest.mark.parametrize("corner", CORNERS)
def test_chosen_reading_keeps_inner_nodes_quiet(corner, tmp_path):
    toggled = Quiet(chosen(corner, tmp_path), inner_nodes(scff.schematic())).run()
    print(f"{corner}: nodes that toggled with D held: {toggled}")
    assert toggled == {}


@pytest.mark.parametrize("corner", CORNERS)
def test_chosen_reading_writes_without_contention(corner, tmp_path):
    shares = Contention(chosen(corner, tmp_path), scff.schematic(), scff.STORAGE).run()
    for node, (crowbar, moved, share) in shares.items():
        print(f"{corner}: {node} crowbar {crowbar * 1e15:.2f} fC of {moved * 1e15:.2f} fC moved ({share:.3f})")
    assert max(s for _, _, s in shares.values()) < CROWBAR_MAX


@pytest.mark.parametrize("corner", CORNERS)
def test_chosen_reading_holds_every_stopped_state(corner, tmp_path):
    r = retention.Retention(chosen(corner, tmp_path), scff.STORAGE).run()
    print(f"{corner}: " + ", ".join(retention.report(r)))
    assert r.q_ok == 1 and r.droop_pct < HELD_PCT


def test_second_reading_leaves_nodes_to_charge(tmp_path):
    netlist = (CASES / "scff_reading_b.cdl").read_text()
    bench = FlopBench("scff_reading_b", netlist, "ss_100C_1v60", tmp_path)
    r = retention.Retention(bench, scff.STORAGE).run()
    print("reading b at ss_100C_1v60: " + ", ".join(retention.report(r)))
    assert r.droop_pct > HELD_PCT


def test_a_keeper_fight_reads_as_contention():
    import numpy as np
    from uvera.geom.shapes import Device
    t = np.linspace(0, 1e-9, 101)
    keeper = Device("K", "pfet", "N", "G", "VPWR", 420)
    writer = Device("W", "nfet", "N", "G", "VGND", 420)
    # the keeper supplies what the writer sinks for the whole write
    fight = Contention.judge(t, [keeper, writer], {"K": np.full(101, 10e-6), "W": np.full(101, 12e-6)}, ["N"])
    clean = Contention.judge(t, [keeper, writer], {"K": np.zeros(101), "W": np.full(101, 12e-6)}, ["N"])
    assert fight["N"][2] > CROWBAR_MAX > clean["N"][2]


def test_planted_dynamic_node_fails_the_droop_row(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "uvera", copy / "uvera")
    patch = CASES / "scff_no_dn_keeper.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    code = ("from uvera.cells import scff; from uvera.studies.bench import schematic_netlist; "
            "print(schematic_netlist('uvera_scff_1', scff.schematic()))")
    netlist = subprocess.run([sys.executable, "-c", code], cwd=copy, check=True,
                             capture_output=True, text=True).stdout
    assert "XM2 " not in netlist
    r = retention.Retention(FlopBench("uvera_scff_1", netlist, "ss_100C_1v60", tmp_path / "run"),
                            scff.STORAGE).run()
    print("planted: " + ", ".join(retention.report(r)))
    assert r.by_combo[(1, 0, 0)] > retention.DROOP_MAX_PCT
    assert r.droop_pct > retention.DROOP_MAX_PCT


def test_droop_matches_ngspice_own_measure(tmp_path):
    """The planted dynamic DN: the bench's droop over the 100 us hold of CLK 1, D 0, Q 0
    against ngspice's own min of v(dn) over the same window of the same deck."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "uvera", copy / "uvera")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "scff_no_dn_keeper.patch")], cwd=copy, check=True)
    code = ("from uvera.cells import scff; from uvera.studies.bench import schematic_netlist; "
            "print(schematic_netlist('uvera_scff_1', scff.schematic()))")
    netlist = subprocess.run([sys.executable, "-c", code], cwd=copy, check=True,
                             capture_output=True, text=True).stdout
    bench = FlopBench("uvera_scff_1", netlist, "ss_100C_1v60", tmp_path / "run")
    r = retention.Retention(bench, scff.STORAGE).run()
    window = next(w for w in retention.schedule(8e-9).windows if w.combo == (1, 0, 0))
    bench_pct = r.by_window[((1, 0, 0), window.start, "DN")]
    from uvera.char import ngspice
    deck = (tmp_path / "run" / "retention.sp").read_text().replace(
        "\nquit\n", f"\nmeas tran dnmin min v(xdut.dn) from={window.start:.9e} to={window.stop:.9e}\n"
                     "print dnmin\nquit\n")
    dnmin = ngspice.measures(ngspice.run(deck, tmp_path / "second", "second"), ["dnmin"])["dnmin"]
    second = 100 * (bench.vdd - dnmin) / bench.vdd
    print(f"bench {bench_pct:.3f}% against ngspice's measure {second:.3f}%")
    assert bench_pct > retention.DROOP_MAX_PCT / 10
    assert bench_pct == pytest.approx(second, rel=0.01)


def test_clock_energy_buffer_share_is_the_pin_charge(tmp_path):
    """Hand check: the CLK driver's extra energy a cycle equals clk_cap * vdd^2."""
    from uvera.studies import clock
    e = clock.Energy(chosen("tt_025C_1v80", tmp_path)).run()
    hand = e["clk_cap_ff"] * 1.8 ** 2
    print(f"buffer share {e['buffer_fj']:.2f} fJ, clk_cap * vdd^2 {hand:.2f} fJ")
    assert e["buffer_fj"] == pytest.approx(hand, rel=0.10)


def test_clk_to_q_matches_a_second_measurement(tmp_path):
    """Q falling: the study's CLK->Q against ngspice's trig/targ measure on the same deck."""
    from uvera.char import ngspice
    from uvera.studies import clock
    timing = clock.Timing(chosen("tt_025C_1v80", tmp_path / "a"), 0)
    tcq, _ = timing.run()
    sources, edges = timing.sources(timing.period)
    control = [f"tran 2p {edges[1] + timing.period} 0",
               f"meas tran tq trig v(clk) val=0.9 rise=1 from={edges[1] - 1e-9} targ v(q) val=0.9 fall=1 from={edges[1] - 1e-9}",
               "print tq"]
    bench = chosen("tt_025C_1v80", tmp_path / "b")
    log = ngspice.run(bench.deck("second run", sources, control, [ngspice.kit_subckt(clock.BUFFER)]),
                      tmp_path / "b", "second")
    second = ngspice.measures(log, ["tq"])["tq"]
    print(f"study {tcq * 1e12:.1f} ps, ngspice meas {second * 1e12:.1f} ps")
    assert abs(tcq - second) < 2e-12
