"""Device map of extracted netlists"""
import pathlib

import pytest

from uvera.cells import scff
from uvera.geom.shapes import Device
from uvera.studies import devmap
from uvera.studies.devmap import MapError, device_map

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devmap"

# the schematic of every case: a NAND2 with a wide A pfet
DEVCASE = [
    Device("M1", "pfet", "Y", "A", "VPWR", 1000),
    Device("M2", "pfet", "Y", "B", "VPWR", 420),
    Device("M3", "nfet", "Y", "A", "N1", 420),
    Device("M4", "nfet", "N1", "B", "VGND", 360),
]


def case(name, reverse=False):
    """A case netlist, its device lines in file order or reversed."""
    lines = (CASES / name).read_text().splitlines()
    if reverse:
        devices = [k for k, line in enumerate(lines) if line.startswith("X")]
        for k, line in zip(devices, reversed([lines[k] for k in devices])):
            lines[k] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_two_fingers_form_one_device(reverse):
    found = device_map(DEVCASE, case("fingers.spice", reverse))
    print(f"fingers, reversed {reverse}: {found}")
    assert found == {"M1": ["X0", "X1"], "M2": ["X2"], "M3": ["X3"], "M4": ["X4"]}


@pytest.mark.parametrize("width, fits", [("0.589", True), ("0.591", False), ("0.571", True), ("0.569", False)])
def test_finger_sum_just_inside_and_past_one_percent(width, fits):
    text = case("fingers.spice").replace("w=0.58 ", f"w={width} ")
    if fits:
        assert device_map(DEVCASE, text)["M1"] == ["X0", "X1"]
    else:
        with pytest.raises(MapError, match=r"width: M1 .*X0 \+ X1"):
            device_map(DEVCASE, text)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("flip", [False, True])
def test_swapped_drain_and_source_still_match(reverse, flip):
    sheet = [Device(d.name, d.kind, d.s, d.g, d.d, d.w) if flip else d for d in DEVCASE]
    found = device_map(sheet, case("swapped.spice", reverse))
    print(f"swapped, reversed {reverse}, schematic flipped {flip}: {found}")
    assert found == {"M1": ["X0"], "M2": ["X1"], "M3": ["X2"], "M4": ["X3"]}


def test_a_missing_device_fails():
    with pytest.raises(MapError, match="missing: M2 "):
        device_map(DEVCASE, case("missing.spice"))


def test_an_extra_extracted_device_fails():
    with pytest.raises(MapError, match="missing: extracted X4 "):
        device_map(DEVCASE, case("extra.spice"))


def test_an_ambiguous_pair_fails():
    sheet = DEVCASE + [Device("M5", "pfet", "VPWR", "A", "Y", 1000)]
    with pytest.raises(MapError, match="ambiguous: M1, M5"):
        device_map(sheet, case("fingers.spice"))


@pytest.mark.parametrize("edit", [None, ("w=0.42 l=0.15", "w=wide l=0.15"), ("VPB sky130_fd_pr__pfet_01v8_hvt", "VPB nokit_pfet"),
                                  ("X0 Y", "Q0 Y")])
def test_a_garbled_netlist_fails(edit):
    text = case("garbled.spice")
    if edit:
        text = case("swapped.spice").replace(*edit, 1)
        assert text != case("swapped.spice")
    with pytest.raises(MapError, match="garbled line"):
        device_map(DEVCASE, text)


def test_a_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(MapError, match="no subcircuit nokit_cell"):
        device_map(DEVCASE, case("fingers.spice"), cell="nokit_cell")
    with pytest.raises(MapError, match="missing"):
        device_map(DEVCASE, tmp_path / "none.spice")


def test_the_flop_maps_every_schematic_device(scff_extracted):
    sheet = scff.schematic()
    found = device_map(sheet, scff_extracted, cell="uvera_scff_1")
    print(f"uvera_scff_1: {len(found)} devices mapped")
    assert len(sheet) == 25 and sorted(found) == sorted(d.name for d in sheet)
    used = [x for names in found.values() for x in names]
    assert len(used) == len(set(used)) == len(devmap.read(scff_extracted.read_text()))
