"""Clock bench"""
import concurrent.futures as futures
import pathlib

import numpy as np
import pytest

from uvera.char import ngspice
from uvera.studies import clock
from uvera.studies.bench import PORTS, FlopBench

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = [clock.REFERENCE, clock.GATE, clock.BUFFER]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, extract):
    """The flop and the bench's kit cells as `signoff extract` writes them."""
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_scff_1", "uvera_ddcg_1", *KIT)


@pytest.mark.parametrize("sums,larger", [([380.0, 650.0], 650.0), ([650.0, 380.0], 650.0)])
def test_overhead_takes_the_slower_data_value(sums, larger):
    assert clock.overhead(sums) == larger


@pytest.mark.parametrize("sums", [[380.0], [380.0, -1.0], [float("nan"), 2.0]])
def test_overhead_refuses_a_missing_or_bad_sum(sums):
    with pytest.raises(ValueError):
        clock.overhead(sums)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="no extracted netlist"):
        clock.extracted_kit(tmp_path)(clock.REFERENCE)


def test_report_prints_name_equals_number():
    assert clock.report({"e_held_ratio": 0.2411984, "tcq_rise_ps": 173.69}) == [
        "e_held_ratio = 0.241198", "tcq_rise_ps = 173.69"]


def flat_waves():
    """A fake transient: every supply flat but the DUT's, which hands charge back while D is held at 0."""
    starts, *_ = clock.Energy(None, clock.BENCH_PERIOD).schedule()
    segment = (starts["held0"], starts["held1"])

    def transient(self, name, sources, stop, vectors, **kw):
        t = np.linspace(0, stop, 20001)
        out = {"time": t}
        for v in vectors:
            out[v] = np.zeros_like(t)
        out["i(vbuf)"] -= 1e-6
        out["i(vvpwr)"] += np.where((t > segment[0]) & (t < segment[1]), 2e-6, 0.0)
        return out
    return transient


def test_negative_clock_energy_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(FlopBench, "transient", flat_waves())
    bench = FlopBench("uvera_scff_1", "", "tt_025C_1v80", tmp_path, header=[])
    with pytest.raises(ngspice.SimError, match="not positive"):
        clock.Energy(bench, clock.BENCH_PERIOD).run()


def test_leakage_is_taken_after_the_clock_has_run():
    starts, edges, d, windows, stop = clock.Energy(None, clock.BENCH_PERIOD).schedule()
    first = min(edges)
    print(f"first edge {first * 1e9:.2f} ns; windows " +
          ", ".join(f"{k} {a * 1e9:.2f}-{b * 1e9:.2f} ns" for k, (a, b) in windows.items()))
    for name in ("held0", "held1"):
        a, b = windows[name]
        assert a >= first + clock.BENCH_PERIOD and b <= stop
        # no edge inside the window
        assert not any(a - clock.BENCH_PERIOD / 2 < e < b for e in edges)


@pytest.mark.parametrize("offset,fails", [(-1e-12, True), (0.0, False)])
def test_a_leakage_window_just_before_a_whole_cycle_fails(offset, fails):
    T = clock.BENCH_PERIOD
    edges = [2 * T, 3 * T]
    window = {"held0": (3 * T + offset, 4 * T)}
    print(f"window opens {offset * 1e12:+.0f} ps from a period after the first edge")
    if fails:
        with pytest.raises(ngspice.SimError, match="before the flop"):
            clock.settled(edges, window, T)
    else:
        clock.settled(edges, window, T)


@pytest.mark.parametrize("edges,windows,match", [
    ([], {"held0": (1e-9, 2e-9)}, "no clock edge"),
    ([1e-9], {"held0": (9e-9, 8e-9)}, "empty"),
])
def test_a_bad_leakage_schedule_fails(edges, windows, match):
    with pytest.raises(ngspice.SimError, match=match):
        clock.settled(edges, windows, clock.BENCH_PERIOD)


@pytest.mark.parametrize("drift,fails", [(0.105, False), (0.115, True), (-0.105, True), (-0.095, False)])
def test_leakage_that_has_not_settled_fails(drift, fails):
    # 1 nW, then 1 nW x (1 + drift); the limit is 10% of the larger half
    t = np.linspace(0, 2e-9, 2001)
    power = np.where(t < 1e-9, 1e-9, 1e-9 * (1 + drift))
    print(f"second half {drift:+.1%} off the first")
    if fails:
        with pytest.raises(ngspice.SimError, match="not settled"):
            clock.mean_power(t, power, (0, 2e-9), settle=(0.10, 0.0))
    else:
        clock.mean_power(t, power, (0, 2e-9), settle=(0.10, 0.0))


@pytest.mark.parametrize("drift,fails", [(0.24e-9, False), (0.26e-9, True)])
def test_a_tail_is_judged_by_the_energy_it_moves(drift, fails):
    # 0.1 nW, then 0.1 nW + drift: at 4 ns, 0.25 nW moves a cycle by 1 aJ
    t = np.linspace(0, 2e-9, 2001)
    power = np.where(t < 1e-9, 1e-10, 1e-10 + drift)
    limit = clock.settle_limit(clock.BENCH_PERIOD)
    print(f"tail {drift * 1e9:.2f} nW against {limit[1] * 1e9:.2f} nW")
    if fails:
        with pytest.raises(ngspice.SimError, match="not settled"):
            clock.mean_power(t, power, (0, 2e-9), limit)
    else:
        clock.mean_power(t, power, (0, 2e-9), limit)


def test_a_window_without_samples_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ngspice.SimError, match="no samples"):
        clock.mean_power(t, np.ones_like(t), (2e-9, 3e-9), clock.settle_limit(clock.BENCH_PERIOD))


def energies(held0, held1, toggle, alternate=None):
    """Figures of a flop; by default the alternating figure adds no run cost."""
    if alternate is None:
        alternate = ((held0 + held1) / 2 + toggle) / 2
    return {"e_held0_fj": held0, "e_held1_fj": held1, "e_toggle_fj": toggle, "e_alternate_fj": alternate}


@pytest.mark.parametrize("held", [(10.0, 12.0), (12.0, 10.0)])
def test_break_even_from_held_and_toggling_figures(held):
    # 11 + 109 a against 49 + 42 a
    a = clock.break_even(energies(*held, 120.0), energies(49.0, 49.0, 91.0))
    print(f"held {held}: break-even {a:.4f}")
    assert a == pytest.approx(38 / 67)


@pytest.mark.parametrize("dut,expected", [
    (energies(11.0, 11.0, 90.9), 1.0),      # cheaper at every activity
    (energies(11.0, 11.0, 91.1), 38 / 38.1),  # just past: loses only when D changes every cycle
    (energies(49.1, 49.1, 60.0), 0.0),      # dearer with D held
])
def test_break_even_caps_and_just_past(dut, expected):
    a = clock.break_even(dut, energies(49.0, 49.0, 91.0))
    print(f"{dut}: break-even {a:.4f}")
    assert a == pytest.approx(expected)


@pytest.mark.parametrize("side", ["dut", "reference"])
def test_a_run_cost_moves_the_break_even(side):
    # a run cost of 40 fJ: alternating at 65.5 + 20 = 85.5 fJ instead of 65.5
    dut, ref = energies(11.0, 11.0, 120.0), energies(49.0, 49.0, 91.0)
    if side == "dut":
        dut["e_alternate_fj"] += 20.0
    else:
        ref["e_alternate_fj"] += 20.0
    a = clock.break_even(dut, ref)
    # 38 - 67 a -/+ 40 a (1 - a) = 0
    k = 40.0 if side == "dut" else -40.0
    roots = np.roots([k, -(67 + k), 38])
    expected = min(r.real for r in roots if abs(r.imag) < 1e-12 and 0 < r.real <= 1)
    print(f"run cost on the {side}: break-even {a:.4f}, root {expected:.4f}")
    assert a == pytest.approx(expected, abs=1e-6)
    assert (a < 38 / 67) == (side == "dut")


def test_the_activity_model_meets_its_figures():
    f = energies(10.0, 12.0, 120.0, 80.0)
    assert clock.energy_at(f, 0.0) == pytest.approx(11.0)
    assert clock.energy_at(f, 1.0) == pytest.approx(120.0)
    # alternating: a = 1/2 with a run each change, i.e. twice a random stream's runs
    assert clock.energy_at(f, 0.5) + 0.25 * (2 * 80.0 - 11.0 - 120.0) == pytest.approx(80.0)


@pytest.mark.parametrize("bad", [energies(0.0, 11.0, 90.0), energies(11.0, float("nan"), 90.0),
                                 {"e_held0_fj": 11.0, "e_toggle_fj": 90.0},
                                 energies(11.0, 11.0, 90.0, -1.0)])
def test_break_even_refuses_bad_figures(bad):
    with pytest.raises((ValueError, KeyError)):
        clock.break_even(bad, energies(49.0, 49.0, 91.0))


@pytest.mark.parametrize("activity,count", [(0.0, 0), (0.25, 16), (0.567, 36), (1.0, 64)])
def test_activity_changes_d_in_an_exact_fixed_share(activity, count):
    first = clock.Activity(None, activity, clock.BENCH_PERIOD).changes()
    again = clock.Activity(None, activity, clock.BENCH_PERIOD).changes()
    assert first == again and len(first) == count and len(set(first)) == count
    assert all(0 <= k < clock.ACTIVITY_CYCLES for k in first)


@pytest.mark.parametrize("activity", [-0.01, 1.01])
def test_activity_outside_a_share_fails(activity):
    with pytest.raises(ValueError):
        clock.Activity(None, activity, clock.BENCH_PERIOD)


# model-free stand-ins, so that ngspice runs the whole search in a fraction of a second
IDEAL_BUFFER = f"""
.subckt {clock.BUFFER} A VGND VNB VPB VPWR X
ex X VGND A VGND 1
.ends
"""
# a master switch open while CLK is high, a slave switch closed while it is high
SWITCH_FLOP = """
.model pass sw vt=0.9 vh=0.01 ron=10k roff=1e12
s1 D m VPWR CLK pass
cm m VGND 20f
em held VGND m VGND 1
s2 held Q CLK VGND pass
"""
STUCK_LOW = "rq Q VGND 1k"
FOLLOWS_CLK = "rq CLK Q 50k"


def ideal_timing(body, value, folder):
    netlist = f".subckt uvera_scff_1 CLK D VGND VNB VPB VPWR Q\n{body.strip()}\n.ends uvera_scff_1"
    bench = FlopBench("uvera_scff_1", netlist, "tt_025C_1v80", folder, header=[])
    return clock.Timing(bench, value, clock.BENCH_PERIOD, kit=lambda name: IDEAL_BUFFER)


def test_switch_flop_search_finds_its_setup(tmp_path):
    tcq, setup = ideal_timing(SWITCH_FLOP, 1, tmp_path).run()
    print(f"switch flop: CLK->Q {tcq * 1e12:.2f} ps, setup {setup * 1e12:.2f} ps")
    assert 0 < tcq < clock.BENCH_PERIOD / 2
    assert 0 < setup < clock.BENCH_PERIOD


@pytest.mark.parametrize("value,match", [(1, "reference run did not pass"), (0, "reset cycle left Q")])
def test_q_that_never_moves_fails_the_timing(tmp_path, value, match):
    print(f"Q stuck low, D moving to {value}")
    with pytest.raises(ngspice.SimError, match=match):
        ideal_timing(STUCK_LOW, value, tmp_path).run()


def test_search_window_without_a_failure_fails(tmp_path):
    print("Q follows CLK whatever D does")
    with pytest.raises(ngspice.SimError, match="does not bracket"):
        ideal_timing(FOLLOWS_CLK, 1, tmp_path).run()


@pytest.fixture(scope="module")
def switch_log(tmp_path_factory):
    """The search log of the switch flop, with D rising."""
    timing = ideal_timing(SWITCH_FLOP, 1, tmp_path_factory.mktemp("switch"))
    timing.run()
    return timing, (timing.bench.folder / f"{timing.tag}.log").read_text()


@pytest.mark.parametrize("damage", ["truncated", "no figures", "garbled figures", "garbled step"])
def test_damaged_search_log_fails(switch_log, damage):
    timing, log = switch_log
    lines = log.splitlines()
    step = next(k for k, line in enumerate(lines) if line.startswith("step setup 5 "))
    figures = next(k for k, line in enumerate(lines) if line.startswith("figures setup "))
    if damage == "truncated":
        lines = lines[:step] + lines[figures:]
    elif damage == "no figures":
        del lines[figures]
    elif damage == "garbled figures":
        lines[figures] = lines[figures].replace("figures setup ", "figures setup x")
    else:
        lines[step] = lines[step].replace("step setup 5 ", "step setup 6 ")
    print(f"{damage} log")
    with pytest.raises(ngspice.SimError):
        timing.read("\n".join(lines))


def test_gated_reference_has_an_enable(extracted, tmp_path):
    kit = clock.extracted_kit(extracted)
    text = "\n".join([kit(clock.GATE), kit(clock.REFERENCE), clock.GATED_NETLIST])
    bench = FlopBench(clock.GATED, text, "tt_025C_1v80", tmp_path, ports=PORTS + ("GATE",))
    sources, _ = clock.Timing(bench, 1, clock.BENCH_PERIOD, kit).sources(1e-9)
    assert any(s.startswith("vgate gate 0") for s in sources)
    deck = bench.deck("t", sources, [])
    assert "xdut clk d vgnd vnb vpb vpwr q gate gated_dfxtp_1" in deck


def test_buffer_share_is_the_pin_charge_on_extracted_netlists(extracted, tmp_path):
    """Hand check (design review R2): the CLK driver's extra energy a cycle
    equals clk_cap * vdd^2 on the netlists the bench runs."""
    kit = clock.extracted_kit(extracted)
    bench = FlopBench("uvera_scff_1", (extracted / "uvera_scff_1.spice").read_text(), "tt_025C_1v80", tmp_path)
    e = clock.Energy(bench, clock.BENCH_PERIOD, kit).run()
    hand = e["clk_cap_ff"] * bench.vdd ** 2
    print(f"buffer share {e['buffer_fj']:.2f} fJ, clk_cap * vdd^2 {hand:.2f} fJ")
    assert e["buffer_fj"] == pytest.approx(hand, rel=0.10)


def test_dfxtp_leakage_at_half_supply_before_and_after_the_first_edge(extracted, tmp_path):
    """Design review R33: at 0.9 V dfxtp_1's initial operating point draws
    far more than its leakage once a clock edge has settled its slave."""
    kit = clock.extracted_kit(extracted)
    bench = FlopBench(clock.REFERENCE, kit(clock.REFERENCE), "tt_025C_1v80", tmp_path)
    bench.vdd = 0.9
    # a 16 ns period: at 0.9 V the flop's currents take over 16 ns to settle after an edge
    e = clock.Energy(bench, 4 * clock.BENCH_PERIOD, kit).run()
    print(f"dfxtp_1 at 0.9 V: {e['leak_start_nw']:.3f} nW before the first edge, "
          f"{e['leak_held0_nw']:.4f} and {e['leak_held1_nw']:.4f} nW after it; "
          f"held {e['e_held_fj']:.2f} fJ")
    assert e["leak_start_nw"] > 5 * max(e["leak_held0_nw"], e["leak_held1_nw"])
    assert e["leak_nw"] == pytest.approx((e["leak_held0_nw"] + e["leak_held1_nw"]) / 2)


def test_break_even_against_a_run_at_that_activity(extracted, tmp_path):
    """Hand check: at the break-even activity ddcg_1 and dfxtp_1 take the same
    clock energy, read as the activity where a random-D run's saving crosses zero."""
    kit = clock.extracted_kit(extracted)
    corner = "tt_025C_1v80"
    dut = FlopBench("uvera_ddcg_1", (extracted / "uvera_ddcg_1.spice").read_text(), corner, tmp_path / "dut")
    ref = FlopBench(clock.REFERENCE, kit(clock.REFERENCE), corner, tmp_path / "dfxtp")
    with futures.ThreadPoolExecutor(2) as pool:
        held = [pool.submit(clock.Energy(b, clock.BENCH_PERIOD, kit).run) for b in (dut, ref)]
        e_dut, e_ref = (h.result() for h in held)
    a = clock.break_even(e_dut, e_ref)
    assert 0 < a < 1
    with futures.ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(clock.Activity(b, a, clock.BENCH_PERIOD, kit).run) for b in (dut, ref)]
        r_dut, r_ref = (r.result() for r in runs)

    # follow the model's slope from the run's activity to where its saving reaches zero
    realised = r_dut["activity"]
    step = 1e-4
    slope = ((clock.energy_at(e_ref, realised + step) - clock.energy_at(e_dut, realised + step))
             - (clock.energy_at(e_ref, realised - step) - clock.energy_at(e_dut, realised - step))) / (2 * step)
    saving = r_ref["energy_fj"] - r_dut["energy_fj"]
    crossing = realised - saving / slope
    print(f"break-even {a:.4f}; run at {realised:.4f}: ddcg_1 {r_dut['energy_fj']:.2f} fJ "
          f"(model {clock.energy_at(e_dut, realised):.2f}), dfxtp_1 {r_ref['energy_fj']:.2f} fJ "
          f"(model {clock.energy_at(e_ref, realised):.2f}), so the run crosses at {crossing:.4f}")
    assert crossing == pytest.approx(a, rel=0.10)


@pytest.mark.parametrize("order", [1, -1])
def test_the_cheapest_way_at_each_activity(order):
    from uvera.studies import clockreport
    # 10 + 100 a meets 30 at a = 0.2
    options = [("flat", energies(30.0, 30.0, 30.0)), ("steep", energies(10.0, 10.0, 110.0))][::order]
    spans = clockreport.cheapest(options)
    print(spans)
    assert [s[0] for s in spans] == ["steep", "flat"]
    assert spans[0][2] == pytest.approx(0.2, abs=2e-3) and spans[1][2] == 1.0
