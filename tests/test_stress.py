"""BTI stress share of pfets and nfets"""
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
INV_DEVICES = {"pfet": ("pfet", "Y", "A", "VPWR"), "nfet": ("nfet", "Y", "A", "VGND")}
KINDS = list(stress.THRESHOLDS)


def target(threshold):
    return stress.VTH_CURRENT * threshold.w / threshold.l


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


def simulate(folder, corner, low):
    """Stress shares of the kit inverter's pfet and nfet over the last eight periods."""
    bench = FlopBench(INV, ngspice.kit_subckt(INV), corner, folder, ports=INV_PORTS)
    vectors = ["v(a)", "v(q)", "v(vgnd)", "v(vpwr)"]
    stop = INV_CYCLES * INV_PERIOD
    w, vth = stress.run(bench, "inv", [f"va a 0 {square(low, bench.vdd)}"], stop + 0.1e-9, vectors, step=2e-12)
    waves = {"A": w["v(a)"], "Y": w["v(q)"], "VGND": w["v(vgnd)"], "VPWR": w["v(vpwr)"]}
    share = stress.fractions(w["time"], waves, INV_DEVICES, vth, 2 * INV_PERIOD, stop)
    return share, vth, bench


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """One inverter run for each corner and low share, shared by the tests that read it."""
    runs = {}

    def get(corner, low):
        if (corner, low) not in runs:
            runs[corner, low] = simulate(tmp_path_factory.mktemp(f"inv-{corner}-{low}"), corner, low)
        return runs[corner, low]
    return get


def check_share(share, expected, tolerance):
    assert agrees(share, expected, tolerance)

    # catch an answer off by just over the tolerance, pass one just inside
    for sign in (1, -1):
        assert not agrees(share, share + sign * tolerance * 1.01, tolerance)
        assert agrees(share, share + sign * tolerance * 0.99, tolerance)


# the kit inverter against its input

# the pfet is stressed while the input is low, the nfet while it is high
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("low", [0.3, 0.6])
def test_inverter_stress_follows_the_input(inverter, kind, corner, low):
    share, vth, _ = inverter(corner, low)
    expected = low if kind == "pfet" else 1 - low
    print(f"inv_1 at {corner}: input low {low}, {kind} stressed {share[kind]:.4f} (expected {expected:.1f}), "
          f"Vth0 {vth[kind] * 1000:.1f} mV")
    assert 0.2 < vth[kind] < 1.2
    check_share(share[kind], expected, edge_tolerance(INV_RAMP, INV_PERIOD))


@pytest.mark.parametrize("kind", KINDS)
def test_a_threshold_sweep_that_stops_short_fails(inverter, kind):
    _, vth, bench = inverter(TT, 0.3)
    threshold = stress.THRESHOLDS[kind]
    gate, drain = threshold.sweep
    sweep = ngspice.read_wrdata(bench.folder / f"inv-{threshold.tag}.txt", threshold.sweep, scale="v-sweep")
    vgs, current = sweep[gate], sweep[drain]
    assert np.all(np.sign(vgs[1:]) == threshold.sign)
    assert stress.vth0(vgs, current, threshold.w, threshold.l) == pytest.approx(vth[kind])
    short = np.abs(vgs) < vth[kind] - 0.01
    with pytest.raises(ValueError, match="never reaches"):
        stress.vth0(vgs[short], current[short], threshold.w, threshold.l)


# threshold from a sweep

def exponential(vth, threshold, points=181):
    """A subthreshold sweep in the kind's polarity that meets 100 nA x W/L at exactly vth."""
    vgs = threshold.sign * np.linspace(0, 1.8, points)
    return vgs, -threshold.sign * target(threshold) * np.exp((np.abs(vgs) - vth) / 0.08)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("flip", [False, True])
def test_threshold_is_found_in_either_sweep_direction(kind, flip):
    threshold = stress.THRESHOLDS[kind]
    vgs, current = exponential(0.6123, threshold)
    if flip:
        vgs, current = vgs[::-1], current[::-1]
    assert stress.vth0(vgs, current, threshold.w, threshold.l) == pytest.approx(0.6123, abs=1e-9)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("flip", [False, True])
def test_the_least_vgs_that_reaches_the_current_is_taken(kind, flip):
    threshold = stress.THRESHOLDS[kind]
    vgs, current = exponential(0.9, threshold)
    # add a bump that reaches the current early, then falls back
    current = current.copy()
    current[(np.abs(vgs) > 0.395) & (np.abs(vgs) < 0.405)] = -threshold.sign * 2 * target(threshold)
    if flip:
        vgs, current = vgs[::-1], current[::-1]
    assert 0.39 < stress.vth0(vgs, current, threshold.w, threshold.l) < 0.4


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("bad, why", [
    (lambda v, i, target: (v, np.clip(i, -0.99 * target, 0.99 * target)), "never reaches"),
    (lambda v, i, target: (v, i * 1e6), "starts above"),
    (lambda v, i, target: (v[:-1], i), "garbled"),
    (lambda v, i, target: (v, np.where(np.abs(v) > 1, np.nan, i)), "garbled"),
    (lambda v, i, target: (v[:1], i[:1]), "garbled"),
])
def test_a_bad_threshold_sweep_fails(kind, flip, bad, why):
    threshold = stress.THRESHOLDS[kind]
    vgs, current = exponential(0.6, threshold)
    if flip:
        vgs, current = vgs[::-1], current[::-1]
    with pytest.raises(ValueError, match=why):
        stress.vth0(*bad(vgs, current, target(threshold)), threshold.w, threshold.l)


# time share

def test_share_of_a_triangle_is_exact():
    t = np.linspace(0, 4e-9, 5)
    over = np.array([-1, 1, -1, 1, -1.0])
    assert stress.stressed_share(t, over, 0, 4e-9) == pytest.approx(0.5)
    assert stress.stressed_share(t, over, 0.5e-9, 1.5e-9) == pytest.approx(1.0)
    assert stress.stressed_share(t, over + 0.5, 0, 4e-9) == pytest.approx(0.75)


# a gate the margin past the threshold, by kind
PAST = {"pfet": lambda vth, margin: {"S": 1.8, "D": 0.2, "G": 1.8 - vth - margin},
        "nfet": lambda vth, margin: {"S": 0.0, "D": 1.6, "G": vth + margin}}


def flat(levels, points=11):
    return {node: np.full(points, level) for node, level in levels.items()}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("margin, share", [(1e-3, 1.0), (-1e-3, 0.0)])
def test_a_gate_just_past_the_threshold(kind, margin, share):
    t = np.linspace(0, 1e-9, 11)
    vth = 0.8
    found = stress.fractions(t, flat(PAST[kind](vth, margin)), {"M1": (kind, "D", "G", "S")}, {kind: vth}, 0, 1e-9)
    assert found["M1"] == pytest.approx(share)


# a pfet's gate at 0.5 V sits 1.3 V below the higher diffusion, an nfet's at
# 1.3 V sits 1.3 V above the lower one; each is stressed only through that one
@pytest.mark.parametrize("kind, gate", [("pfet", 0.5), ("nfet", 1.3)])
@pytest.mark.parametrize("order", [("D", "S"), ("S", "D")])
def test_the_right_diffusion_sets_the_stress(kind, gate, order):
    t = np.linspace(0, 1e-9, 11)
    high, low = order
    waves = flat({high: 1.8, low: 0.0, "G": gate})
    assert stress.fractions(t, waves, {"M1": (kind, "D", "G", "S")}, {kind: 0.8}, 0, 1e-9)["M1"] == 1.0


@pytest.mark.parametrize("kind", KINDS)
def test_missing_or_garbled_waveforms_fail(tmp_path, kind):
    t = np.linspace(0, 1e-9, 11)
    waves = {"D": np.zeros(11), "G": np.zeros(11)}
    with pytest.raises(ValueError, match="no waveform of node S"):
        stress.fractions(t, waves, {"M1": (kind, "D", "G", "S")}, {kind: 0.8}, 0, 1e-9)
    with pytest.raises(ValueError, match="garbled"):
        stress.stressed_share(t, np.zeros(10), 0, 1e-9)
    with pytest.raises(ValueError, match="not inside"):
        stress.stressed_share(t, np.zeros(11), 0, 2e-9)

    # read a waveform file without a node's column
    path = tmp_path / "stress.txt"
    path.write_text(" time v(a) v(vpwr)\n 0 0 1.8\n 1e-9 1.8 1.8\n")
    with pytest.raises(ngspice.SimError, match="columns"):
        ngspice.read_wrdata(path, ["v(a)", "v(q)", "v(vpwr)"])


def test_a_device_without_its_threshold_or_rule_fails():
    t = np.linspace(0, 1e-9, 11)
    waves = flat({"D": 0.0, "G": 1.8, "S": 0.0})
    with pytest.raises(ValueError, match="no nfet threshold"):
        stress.fractions(t, waves, {"M1": ("nfet", "D", "G", "S")}, {"pfet": 0.8}, 0, 1e-9)
    with pytest.raises(ValueError, match="no stress rule for kind resistor"):
        stress.fractions(t, waves, {"M1": ("resistor", "D", "G", "S")}, {"resistor": 0.8}, 0, 1e-9)


def test_report_names_every_device_and_both_thresholds():
    lines = stress.report({"M11": 0.25, "M2": 0.5, "M1": 0.125, "M30": 0.75}, {"pfet": 0.8712, "nfet": 0.7011})
    assert lines == ["M1 = 0.12500", "M2 = 0.50000", "M11 = 0.25000", "M30 = 0.75000", "vth0_mv = 871.20",
                     "vth0n_mv = 701.10"]


def test_workload_is_fixed_and_fair():
    bench = FlopBench("uvera_scff_1", "", TT, "/tmp/unused", header=[])
    bits = stress.Workload(bench, {}).data()
    assert bits == stress.Workload(bench, {}).data()
    assert len(bits) == stress.CYCLES + stress.WARMUP and 0.4 < np.mean(bits) < 0.6
    print(f"workload: {sum(bits)} ones in {len(bits)} cycles")


# the flop under its workload

def test_flop_devices_follow_their_clock_and_data(tmp_path, scff_extracted):
    from uvera.cells import scff
    from uvera.studies.function import PERIOD, SLEW
    print("uvera_scff_1 at tt: 200 random cycles")
    devices = stress.device_nets(scff.schematic(), scff_extracted.read_text(), "uvera_scff_1")
    assert sorted(devices) == sorted(d.name for d in scff.schematic())
    assert devices["M14"][0] == "nfet" and devices["M11"][0] == "pfet"
    bench = FlopBench("uvera_scff_1", f".include {scff_extracted}", TT, tmp_path)
    work = stress.Workload(bench, devices)
    share, vth = work.run()
    print("\n".join(stress.report(share, vth)))

    # expect M11 stressed while D is low and M12 while it is high, each bit held from 10% after one edge to 10%
    # after the next; M1 while CLK is low and the special nfet M14 while it is high
    low = 1 - np.array(work.data())
    w = stress.WARMUP
    d_low = (0.1 * low[w] + low[w + 1:].sum() + 0.9 * low[-1]) / stress.CYCLES
    tolerance = edge_tolerance(SLEW, PERIOD[TT])
    print(f"D low {d_low:.4f}, M11 {share['M11']:.4f}, M12 {share['M12']:.4f}; "
          f"CLK low 0.5, M1 {share['M1']:.4f}, M14 {share['M14']:.4f}")
    assert agrees(share["M11"], d_low, tolerance) and agrees(share["M12"], 1 - d_low, tolerance)
    assert agrees(share["M1"], 0.5, tolerance) and agrees(share["M14"], 0.5, tolerance)
    assert all(0 < v < 1 for v in share.values())


@pytest.mark.parametrize("spread,fails", [(0.9e-4, False), (1.1e-4, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_the_report_takes_one_threshold_from_every_flops_run(spread, fails, order):
    from uvera.studies import stressreport
    base = {"pfet": 0.8697, "nfet": 0.7012}
    runs = [({}, dict(base), "extracted"), ({}, {**base, "pfet": base["pfet"] + spread}, "extracted"),
            ({}, dict(base), "extracted")][::order]
    found = {corner: runs for corner in stressreport.CORNERS}
    print(f"pfet Vth0 {spread * 1e3:.2f} mV apart, order {order}")
    if fails:
        with pytest.raises(ngspice.SimError, match="spans"):
            stressreport.thresholds(found)
    else:
        assert stressreport.thresholds(found)["tt_025C_1v80"]["nfet"] == base["nfet"]


# wiring of the switching nets, from an extracted netlist

def test_wiring_counts_a_coupling_capacitor_on_both_nets():
    from uvera.studies import stressreport
    text = "* cell\nX0 a b c d model w=1\nC0 CLK VGND 1e-15\nC1 clk mr 0.5e-15\nCw2 MR VPB 2.5e-16\n"
    nets = stressreport.wiring(text)
    print(nets)
    assert nets["CLK"] == pytest.approx(1.5) and nets["MR"] == pytest.approx(0.75)
    assert nets["VGND"] == pytest.approx(1.0)


def test_wiring_refuses_a_garbled_capacitor():
    from uvera.studies import stressreport
    with pytest.raises(ngspice.SimError, match="unreadable"):
        stressreport.wiring("C0 CLK\n")
    with pytest.raises(ValueError):
        stressreport.wiring("C0 CLK VGND onefF\n")
