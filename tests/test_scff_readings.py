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
