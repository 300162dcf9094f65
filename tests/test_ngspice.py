"""ngspice decks, runs and waveform files"""
import numpy as np
import pytest

from uvera.char import ngspice
from uvera.studies.bench import pwl
from uvera.studies.function import Function, Quiet


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_named_columns(tmp_path):
    f = write(tmp_path / "w.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0.5\n")
    w = ngspice.read_wrdata(f, ["v(a)", "v(b)"])
    assert list(w["v(a)"]) == [0, 1.8] and w["time"][1] == 1e-9


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    (" time v(a)\n 0 0\n 1e-9 1.8\n", "columns"),
    (" time v(a) v(b)\n 0 0 1\n 1e-9 x 0.5\n", "unparsed"),
    (" time v(a) v(b)\n 1e-9 0 1\n 0 1.8 0.5\n", "backwards"),
    (" time v(a) v(b)\n 0 0 1\n 1e-9 nan 0.5\n", "not finite"),
    (" time v(a) v(b)\n 0 0 1\n", "rows"),
])
def test_garbled_wrdata_fails(tmp_path, text, why):
    f = write(tmp_path / "w.txt", text)
    with pytest.raises(ngspice.SimError, match=why):
        ngspice.read_wrdata(f, ["v(a)", "v(b)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="missing"):
        ngspice.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_measures_need_every_name():
    log = "tq1 = 1.2e-10\nsetup = -3e-11\n"
    assert ngspice.measures(log, ["tq1", "setup"]) == {"tq1": 1.2e-10, "setup": -3e-11}
    with pytest.raises(ngspice.SimError, match="tq2"):
        ngspice.measures(log, ["tq2"])


def test_unknown_corner_and_cell_fail():
    with pytest.raises(ngspice.SimError, match="unknown corner"):
        ngspice.model_lines("nokit_025C_1v80")
    with pytest.raises(ngspice.SimError, match="no subcircuit"):
        ngspice.kit_subckt("sky130_fd_sc_hd__nocell_1")


def test_a_failed_run_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\nprint v(zz)\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file() and (tmp_path / ".spiceinit").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimError, match="not on PATH"):
        ngspice.run("* x\n.end\n", tmp_path, "x")


def test_an_inverter_runs_on_the_corner_models(tmp_path):
    deck = "\n".join(["* inverter", *ngspice.model_lines("tt_025C_1v80"),
                      "x1 y a 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15",
                      "x2 y a vd vd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
                      "vd vd 0 1.8", "va a 0 0", ".control", "op", "print v(y)", "quit", ".endc", ".end"])
    log = ngspice.run(deck + "\n", tmp_path, "inv")
    assert float(log.split("v(y) = ")[1].split()[0]) > 1.79


def test_pwl_ramps_each_step():
    text = pwl([(1e-9, 1), (2e-9, 0)], 1.8, 1e-10)
    assert text == "pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.8 2.000000e-09 1.8 2.100000e-09 0)"
    with pytest.raises(ValueError):
        pwl([(2e-9, 1), (1e-9, 0)], 1.8, 1e-10)


def test_workers_stay_within_the_cores():
    import os
    assert 1 <= ngspice.cores() <= len(os.sched_getaffinity(0))


def test_function_judge_finds_a_wrong_q():
    t = np.linspace(0, 10e-9, 1001)
    q = np.where(t < 5.5e-9, 1.8, 0.0)
    edges, bits = [1e-9, 5e-9], [1, 1]
    errors = Function.judge(t, q, edges, bits, 1.8, 4e-9)
    assert [(e[0], e[1]) for e in errors] == [(1, "before CLK falls"), (1, "before the next edge")]
    assert Function.judge(t, np.full(1001, 1.8), edges, bits, 1.8, 4e-9) == []


def test_quiet_judge_counts_crossings_in_windows_only():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 3), 1.8, 0.0)
    assert Quiet.judge(t, {"N": v}, [(0, 5)], 1.8) == {"N": 2}
    assert Quiet.judge(t, {"N": v}, [(5, 10)], 1.8) == {}
