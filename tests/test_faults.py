"""Fault entries"""
import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# A fault build runs in seconds, with no extraction, ngspice or flow.
BUILD = re.compile(r"make views CELL=uvera_[a-z0-9_]+")


def faults(path=ROOT / "signoff/uvera.toml"):
    return tomllib.loads(path.read_text()).get("fault", [])


def build_faults(entries):
    """The faults whose build is not of the form `make views CELL=<cell>`."""
    from uvera.cells import CELLS
    bad = []
    for f in entries:
        m = BUILD.fullmatch(f.get("build", ""))
        if not m or m[0].split("=")[1] not in CELLS:
            bad.append(f.get("name", f.get("patch", "?")))
    return bad


def test_faults_are_listed():
    names = {f["name"] for f in faults()}
    assert "dqcmp_inner_cut" in names


def test_every_fault_builds_views_only():
    assert build_faults(faults()) == []


def test_build_form_refuses_a_full_make_and_an_unknown_cell():
    assert build_faults([{"name": "a", "build": "make"}]) == ["a"]
    assert build_faults([{"name": "b", "build": "make views CELL=uvera_nocell_1"}]) == ["b"]
    assert build_faults([{"name": "c", "build": "make views CELL=uvera_dqcmp_1; make char"}]) == ["c"]
    assert build_faults([{"name": "d"}]) == ["d"]


def test_patches_say_they_are_test_bugs():
    for f in faults():
        if "patch" in f:
            head = (ROOT / f["patch"]).read_text().splitlines()[:3]
            assert any("deliberate test bug" in line.lower() for line in head), f["patch"]


def test_a_garbled_configuration_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[fault]\nname = 'x'\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        faults(bad)
