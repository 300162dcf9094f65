"""Clock bench"""
import pathlib
import subprocess

import numpy as np
import pytest

from uvera.char import ngspice
from uvera.studies import clock
from uvera.studies.bench import PORTS, FlopBench

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = [clock.REFERENCE, clock.GATE, clock.BUFFER]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The flop and the bench's kit cells as `signoff extract` writes them."""
    out = tmp_path_factory.mktemp("extracted")
    subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/uvera.toml", "uvera_scff_1", *KIT, "--out",
                           str(out / "logs"), "--to", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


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
    """A fake transient: every supply flat but the DUT's, which hands charge back late."""
    def transient(self, name, sources, stop, vectors, **kw):
        t = np.linspace(0, stop, 2001)
        out = {"time": t}
        for v in vectors:
            out[v] = np.zeros_like(t)
        out["i(vbuf)"] -= 1e-6
        # the DUT hands charge back to VPWR once the leakage window is over
        out["i(vvpwr)"] += np.where(t > 5 * clock.BENCH_PERIOD, 2e-6, 0.0)
        return out
    return transient


def test_negative_clock_energy_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(FlopBench, "transient", flat_waves())
    bench = FlopBench("uvera_scff_1", "", "tt_025C_1v80", tmp_path, header=[])
    with pytest.raises(ngspice.SimError, match="not positive"):
        clock.Energy(bench, clock.BENCH_PERIOD).run()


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
