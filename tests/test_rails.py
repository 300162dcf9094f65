"""Followpin check"""
import pathlib

import pytest

from uvera.block import rails

CASES = pathlib.Path(__file__).parent / "cases" / "rails"


def run(name, placed=True, edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = edit(text)
    return rails.check(rails.read(text), placed)


@pytest.mark.parametrize("name,placed", [("good_pdn.txt", False), ("good_place.txt", True)])
def test_routed_block_passes(name, placed):
    errors, counts = run(name, placed)
    print(counts)
    # reg16: 18 rows, 13 followpins, the rails of 2 row cells and 8 flops
    assert errors == [] and counts["rows"] == 18 and counts["followpins"] == 13
    if placed:
        assert counts["pin shapes"] == 28


def test_flipped_floorplan_fails():
    errors, _ = run("flipped_rows.txt")
    print("\n".join(errors[:5]))
    assert any("rows disagree" in e or "wants" in e for e in errors)


def test_swapped_followpin_fails():
    errors, _ = run("swapped_followpin.txt")
    print("\n".join(errors))
    assert any("wants GROUND, the followpin is VDD" in e for e in errors)
    assert any("lies on a followpin of VDD" in e for e in errors)


def test_flop_one_row_up_fails():
    """A flop moved up by one single-height row puts VGND on a VDD followpin."""
    def lift(text):
        out = []
        for line in text.splitlines():
            f = line.split()
            if f[:2] == ["inst", "scff\\[0\\].bit_reg"]:
                f[6], f[8] = str(int(f[6]) + 2720), str(int(f[8]) + 2720)
            out.append(" ".join(f))
        return "\n".join(out)
    errors, _ = run("good_place.txt", edit=lift)
    assert any(e.startswith("scff\\[0\\].bit_reg/VGND (VSS) lies on a followpin of VDD") for e in errors)


def test_unplaced_flop_fails_after_placement():
    errors, _ = run("good_place.txt", edit=lambda t: t.replace(" PLACED ", " NONE ", 1))
    assert any("is not placed" in e for e in errors)


@pytest.mark.parametrize("orient,box", [("R0", (10, 20, 30, 40)), ("MX", (10, 60, 30, 80)),
                                        ("MY", (70, 20, 90, 40)), ("R180", (70, 60, 90, 80))])
def test_pin_boxes_follow_the_orientation(orient, box):
    inst = ("uvera_scff_1", "PLACED", orient, 0, 0, 100, 100)
    assert rails.placed((10, 20, 30, 40), inst) == box


@pytest.mark.parametrize("text,match", [
    ("dbu 1000\nrow R unithd R0 0 0 10\n", "line 2"),
    ("dbu 1000\nnet VDD POWER\nrow R unithd R0 0 0 10 x\n", "line 3"),
    ("dbu 1000\nbogus\n", "unknown record"),
    ("dbu 1000\n", "no dbu, rows or supply nets")])
def test_garbled_dump_fails(text, match):
    with pytest.raises(rails.RailError, match=match):
        rails.read(text)


def test_dump_without_followpins_fails():
    errors, _ = run("good_pdn.txt", placed=False, edit=lambda t: t.replace("FOLLOWPIN", "STRIPE"))
    assert errors == ["no met1 followpins in the dump"]


def test_missing_dump_fails(tmp_path, capsys):
    assert rails.main(tmp_path / "none.txt") == 1
    assert "No such file" in capsys.readouterr().out
