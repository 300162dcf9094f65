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


def flat_waves(level_q, buffer_sign=1.0):
    """A fake transient: every supply flat, Q parked at one level."""
    def transient(self, name, sources, stop, vectors, **kw):
        t = np.linspace(0, stop, 2001)
        out = {"time": t}
        for v in vectors:
            out[v] = np.zeros_like(t)
        if "v(q)" in out:
            out["v(q)"] += level_q
        if "v(clk)" in out:
            out["v(clk)"] = np.where(np.sin(2 * np.pi * t / 4e-9) > 0, self.vdd, 0.0)
            out["v(d)"] = np.where(t > stop / 2, self.vdd, 0.0)
        if "i(vbuf)" in out:
            out["i(vbuf)"] -= buffer_sign * 1e-6
            # the DUT hands charge back to VPWR once the leakage window is over
            out["i(vvpwr)"] += np.where(t > 5 * clock.BENCH_PERIOD, 2e-6, 0.0)
        return out
    return transient


def test_negative_clock_energy_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(FlopBench, "transient", flat_waves(0.0))
    bench = FlopBench("uvera_scff_1", "", "tt_025C_1v80", tmp_path, header=[])
    with pytest.raises(ngspice.SimError, match="not positive"):
        clock.Energy(bench, clock.BENCH_PERIOD).run()


def test_q_that_never_moves_fails_the_timing(monkeypatch, tmp_path):
    monkeypatch.setattr(FlopBench, "transient", flat_waves(0.0))
    bench = FlopBench("uvera_scff_1", "", "tt_025C_1v80", tmp_path, header=[])
    with pytest.raises(ngspice.SimError):
        clock.Timing(bench, 1, clock.BENCH_PERIOD).run()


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
