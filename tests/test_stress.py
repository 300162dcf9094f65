"""NBTI stress share of pfets"""
import numpy as np
import pytest

from uvera.char import ngspice
from uvera.studies import stress
from uvera.studies.bench import FlopBench, pwl

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
INV = "sky130_fd_sc_hd__inv_1"
INV_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Q")
INV_PERIOD = 2e-9
INV_RAMP = 50e-12
INV_CYCLES = 10
TARGET = stress.VTH_CURRENT * stress.VTH_W / stress.VTH_L


def edge_tolerance(ramp, period, edges=2):
    """One transition time for each edge of a period, as a share of it."""
    return edges * ramp / period


def agrees(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance


def square(low, vdd, period=INV_PERIOD, ramp=INV_RAMP, cycles=INV_CYCLES):
    """Input low for `low` of each period between the 50% points, starting high."""
    events = []
    for k in range(cycles):
        fall = (k + 0.25) * period
        events += [(fall, 0), (fall + low * period, 1)]
    return pwl(events, vdd, ramp, start=1)


def inverter(tmp_path, corner, low):
    """Stress share of the kit inverter's pfet over the last eight periods."""
    bench = FlopBench(INV, ngspice.kit_subckt(INV), corner, tmp_path / f"{corner}-{low}", ports=INV_PORTS)
    vectors = ["v(a)", "v(q)", "v(vpwr)"]
    stop = INV_CYCLES * INV_PERIOD
    w, vth = stress.run(bench, "inv", [f"va a 0 {square(low, bench.vdd)}"], stop + 0.1e-9, vectors, step=2e-12)
    waves = {"A": w["v(a)"], "Y": w["v(q)"], "VPWR": w["v(vpwr)"]}
    share = stress.fractions(w["time"], waves, {"X1": ("VPWR", "A", "Y")}, vth, 2 * INV_PERIOD, stop)
    return share["X1"], vth, bench


# the kit inverter against its input

@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("low", [0.3, 0.6])
def test_inverter_pfet_stress_is_the_input_low_share(tmp_path, corner, low):
    share, vth, _ = inverter(tmp_path, corner, low)
    tolerance = edge_tolerance(INV_RAMP, INV_PERIOD)
    print(f"inv_1 at {corner}: input low {low}, pfet stressed {share:.4f}, |Vth0| {vth * 1000:.1f} mV")
    assert 0.2 < vth < 1.2
    assert agrees(share, low, tolerance)

    # catch an answer off by just over the tolerance, pass one just inside
    for sign in (1, -1):
        assert not agrees(share, share + sign * tolerance * 1.01, tolerance)
        assert agrees(share, share + sign * tolerance * 0.99, tolerance)


def test_a_threshold_sweep_that_stops_short_fails(tmp_path):
    _, vth, bench = inverter(tmp_path, TT, 0.5)
    sweep = ngspice.read_wrdata(bench.folder / "inv-vth.txt", stress.SWEEP, scale="v-sweep")
    vgs, current = sweep["v(vthg)"], sweep["i(vvthd)"]
    assert stress.vth0(vgs, current) == pytest.approx(vth)
    short = np.abs(vgs) < vth - 0.01
    with pytest.raises(ValueError, match="never reaches"):
        stress.vth0(vgs[short], current[short])


# threshold from a sweep

def exponential(vth, points=181):
    """A subthreshold current that meets 100 nA x W/L at exactly vth."""
    vgs = -np.linspace(0, 1.8, points)
    return vgs, -TARGET * np.exp((np.abs(vgs) - vth) / 0.08)


@pytest.mark.parametrize("flip", [False, True])
def test_threshold_is_found_in_either_sweep_direction(flip):
    vgs, current = exponential(0.6123)
    if flip:
        vgs, current = vgs[::-1], current[::-1]
    assert stress.vth0(vgs, current) == pytest.approx(0.6123, abs=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_vgs_that_reaches_the_current_is_taken(flip):
    vgs, current = exponential(0.9)
    # add a bump that reaches the current early, then falls back
    current = current.copy()
    current[(np.abs(vgs) > 0.395) & (np.abs(vgs) < 0.405)] = -2 * TARGET
    if flip:
        vgs, current = vgs[::-1], current[::-1]
    assert 0.39 < stress.vth0(vgs, current) < 0.4


@pytest.mark.parametrize("bad, why", [
    (lambda v, i: (v, np.maximum(i, -0.99 * TARGET)), "never reaches"),
    (lambda v, i: (v, i * 1e6), "starts above"),
    (lambda v, i: (v[:-1], i), "garbled"),
    (lambda v, i: (v, np.where(np.abs(v) > 1, np.nan, i)), "garbled"),
    (lambda v, i: (v[:1], i[:1]), "garbled"),
])
def test_a_bad_threshold_sweep_fails(bad, why):
    vgs, current = exponential(0.6)
    with pytest.raises(ValueError, match=why):
        stress.vth0(*bad(vgs, current))


# time share

def test_share_of_a_triangle_is_exact():
    t = np.linspace(0, 4e-9, 5)
    over = np.array([-1, 1, -1, 1, -1.0])
    assert stress.stressed_share(t, over, 0, 4e-9) == pytest.approx(0.5)
    assert stress.stressed_share(t, over, 0.5e-9, 1.5e-9) == pytest.approx(1.0)
    assert stress.stressed_share(t, over + 0.5, 0, 4e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("margin, share", [(1e-3, 1.0), (-1e-3, 0.0)])
def test_a_gate_just_past_the_threshold(margin, share):
    t = np.linspace(0, 1e-9, 11)
    vth = 0.8
    waves = {"S": np.full(11, 1.8), "D": np.full(11, 0.2), "G": np.full(11, 1.8 - vth - margin)}
    found = stress.fractions(t, waves, {"M1": ("D", "G", "S")}, vth, 0, 1e-9)
    assert found["M1"] == pytest.approx(share)


@pytest.mark.parametrize("order", [("D", "S"), ("S", "D")])
def test_the_higher_diffusion_sets_the_stress(order):
    t = np.linspace(0, 1e-9, 11)
    high, low = order
    waves = {high: np.full(11, 1.8), low: np.full(11, 0.0), "G": np.full(11, 0.5)}
    assert stress.fractions(t, waves, {"M1": ("D", "G", "S")}, 0.8, 0, 1e-9)["M1"] == 1.0


def test_missing_or_garbled_waveforms_fail(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    waves = {"D": np.zeros(11), "G": np.zeros(11)}
    with pytest.raises(ValueError, match="no waveform of node S"):
        stress.fractions(t, waves, {"M1": ("D", "G", "S")}, 0.8, 0, 1e-9)
    with pytest.raises(ValueError, match="garbled"):
        stress.stressed_share(t, np.zeros(10), 0, 1e-9)
    with pytest.raises(ValueError, match="not inside"):
        stress.stressed_share(t, np.zeros(11), 0, 2e-9)

    # read a waveform file without a node's column
    path = tmp_path / "stress.txt"
    path.write_text(" time v(a) v(vpwr)\n 0 0 1.8\n 1e-9 1.8 1.8\n")
    with pytest.raises(ngspice.SimError, match="columns"):
        ngspice.read_wrdata(path, ["v(a)", "v(q)", "v(vpwr)"])


def test_report_names_every_pfet_and_the_threshold():
    lines = stress.report({"M11": 0.25, "M2": 0.5, "M1": 0.125}, 0.8712)
    assert lines == ["M1 = 0.12500", "M2 = 0.50000", "M11 = 0.25000", "vth0_mv = 871.20"]


def test_workload_is_fixed_and_fair():
    bench = FlopBench("uvera_scff_1", "", TT, "/tmp/unused", header=[])
    bits = stress.Workload(bench, {}).data()
    assert bits == stress.Workload(bench, {}).data()
    assert len(bits) == stress.CYCLES + stress.WARMUP and 0.4 < np.mean(bits) < 0.6
    print(f"workload: {sum(bits)} ones in {len(bits)} cycles")


# the flop under its workload

def test_flop_pfets_follow_their_clock_and_data(tmp_path, scff_extracted):
    from uvera.cells import scff
    from uvera.studies.function import PERIOD, SLEW
    print("uvera_scff_1 at tt: 200 random cycles")
    pfets = stress.pfet_nets(scff.schematic(), scff_extracted.read_text(), "uvera_scff_1")
    assert sorted(pfets) == sorted(d.name for d in scff.schematic() if d.kind == "pfet")
    bench = FlopBench("uvera_scff_1", f".include {scff_extracted}", TT, tmp_path)
    work = stress.Workload(bench, pfets)
    share, vth = work.run()
    print("\n".join(stress.report(share, vth)))

    # expect M11 stressed while D is low, each bit held from 10% after one edge to 10% after the next
    low = 1 - np.array(work.data())
    w = stress.WARMUP
    d_low = (0.1 * low[w] + low[w + 1:].sum() + 0.9 * low[-1]) / stress.CYCLES
    tolerance = edge_tolerance(SLEW, PERIOD[TT])
    print(f"D low {d_low:.4f}, M11 {share['M11']:.4f}; CLK low 0.5, M1 {share['M1']:.4f}")
    assert agrees(share["M11"], d_low, tolerance) and agrees(share["M1"], 0.5, tolerance)
    assert all(0 < v < 1 for v in share.values())
