"""Double-height frame, rectangle merge and views"""
import pathlib
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from uvera.cells import CELLS
from uvera.char.libparse import LibertyError, parse
from uvera.geom import mag
from uvera.geom.merge import difference, union
from uvera.geom.shapes import Cell, GeometryError
from uvera.layout.frame import MID_Y, frame, frame_dbl, mirrored
from uvera.tech import template as T
from uvera.views import datasheet, lef, verilog

WIDTH = 4 * T.SITE_W
PINS = (("CLK", T.track_x(0), T.track_y(3)), ("D", T.track_x(1), T.track_y(3)),
        ("Q", T.track_x(3), T.track_y(12)))


def flop(**fields):
    """A dummy double-height flop: the frame, three li1 pins and a little wiring."""
    cell = Cell("uvera_tflop_1", WIDTH, T.DBL_H, site=T.DBL_SITE)
    frame_dbl(cell)
    cell.pins = {"CLK": "input", "D": "input", "Q": "output"}
    cell.sequential = {"clock": "CLK", "data": "D", "state": "IQ"}
    for pin, x, y in PINS:
        cell.add("li1", x - 85, y - 85, x + 85, y + 85, net=pin)
        cell.add("li1", x - 85, y - 85, x + 85, y + 85, purpose="pin", net=pin)
        cell.label("li1", "label", pin, x, y)

    # overlap D's pad, and add an inner net on li1 and met1
    cell.add("li1", 605, 1105, 775, 1700, net="D")
    cell.add("li1", 1065, 3000, 1235, 3400, net="n1")
    cell.add("li1", 1065, 3230, 1600, 3400, net="n1")
    cell.add("met1", 1000, 1500, 1400, 1800, net="n1")
    for key, value in fields.items():
        setattr(cell, key, value)
    return cell


def region(boxes):
    r = kdb.Region()
    for b in boxes:
        r.insert(kdb.Box(*b))
    return r


def assert_disjoint_cover(got, boxes):
    """got is disjoint and covers exactly the union of boxes."""
    for k, a in enumerate(got):
        for b in got[k + 1:]:
            assert not (a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]), (a, b)
    want = region(boxes).merged()
    assert sum((b[2] - b[0]) * (b[3] - b[1]) for b in got) == want.area()
    assert (region(got) ^ want).is_empty()


# merge

@pytest.mark.parametrize("boxes,count", [
    ([(0, 0, 100, 100), (50, 50, 150, 150)], 3),                    # overlapping
    ([(0, 0, 100, 100), (100, 0, 200, 100)], 1),                    # touching side by side
    ([(0, 0, 100, 100), (0, 100, 100, 200)], 1),                    # touching one above the other
    ([(0, 0, 300, 300), (100, 100, 200, 200)], 1),                  # one inside the other
    ([(0, 0, 100, 300), (0, 0, 300, 100)], 2),                      # L shape
    ([(0, 0, 100, 100), (200, 200, 300, 300)], 2),                  # disjoint
    ([(0, 0, 100, 100), (0, 0, 100, 100)], 1),                      # repeated
    ([(0, 0, 100, 100), (105, 0, 200, 100)], 2),                    # 5 nm apart
])
def test_union(boxes, count):
    got = union(boxes)
    assert len(got) == count, got
    assert_disjoint_cover(got, boxes)


def test_union_of_nothing_is_empty():
    assert union([]) == []


@pytest.mark.parametrize("bad", [
    (0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0),
    (0, 0, 100.0, 100), (0, 0, 100), (0, 0, True, 100),
])
def test_union_refuses_empty_inverted_or_garbled(bad):
    with pytest.raises(GeometryError):
        union([(0, 0, 100, 100), bad])


def test_difference():
    got = difference([(0, 0, 300, 300)], [(100, 100, 200, 200)])
    assert len(got) == 4
    assert_disjoint_cover(got, [(0, 0, 300, 100), (0, 200, 300, 300), (0, 0, 100, 300), (200, 0, 300, 300)])
    assert difference([(0, 0, 100, 100)], [(-10, -10, 110, 110)]) == []
    with pytest.raises(GeometryError):
        difference([(0, 0, 100, 100)], [(50, 50, 50, 60)])


# double-height frame

def boxes_of(cell, layer, purpose="drawing"):
    return sorted((r.x0, r.y0, r.x1, r.y1, r.net) for r in cell.rects
                  if r.layer == layer and r.purpose == purpose)


def test_frame_dbl_wells_and_rails():
    cell = flop()
    W = cell.width
    assert boxes_of(cell, "nwell") == [(-190, 1305, W + 190, 4135, "VPB")]
    rails = [(0, -240, W, 240, "VGND"), (0, 2480, W, 2960, "VPWR"), (0, 5200, W, 5680, "VGND")]
    assert [b for b in boxes_of(cell, "met1") if b[4] in ("VGND", "VPWR")] == rails
    assert boxes_of(cell, "met1", "pin") == rails
    assert boxes_of(cell, "boundary") == boxes_of(cell, "areaid.sc") == [(0, 0, W, T.DBL_H, None)]
    labels = sorted((lb.layer, lb.text, lb.y) for lb in cell.labels if lb.layer != "li1")
    assert labels == [("met1", "VGND", 0), ("met1", "VGND", 5440), ("met1", "VPWR", 2720),
                      ("nwell", "VPB", 2720), ("pwell", "VNB", 0), ("pwell", "VNB", 5440)]


def test_frame_dbl_implants_mirror_the_lower_half():
    cell = flop()
    W = cell.width
    for layer, (y0, y1) in (("nsdm", T.NSDM_Y), ("psdm", T.PSDM_Y), ("hvtp", T.HVTP_Y)):
        want = region([(0, y0, W, y1), (0, T.DBL_H - y1, W, T.DBL_H - y0)]).merged()
        got = [b[:4] for b in boxes_of(cell, layer)]
        assert (region(got) ^ want).is_empty(), layer
        assert len(got) == want.count(), (layer, got)
    assert [b[:4] for b in boxes_of(cell, "psdm")] == [(0, 1355, W, 4085)]
    assert [b[:4] for b in boxes_of(cell, "hvtp")] == [(0, 1250, W, 4190)]
    assert [b[:4] for b in boxes_of(cell, "nsdm")] == [(0, -190, W, 1015), (0, 4425, W, 5630)]


def shapes(cell, lo, hi, flip=False):
    """(layer, purpose, net) -> merged region between y = lo and hi, and the labels
    there; flip mirrors about the middle rail."""
    out = {}
    for r in cell.rects:
        y0, y1 = (T.DBL_H - r.y1, T.DBL_H - r.y0) if flip else (r.y0, r.y1)
        out.setdefault((r.layer, r.purpose, r.net), kdb.Region()).insert(kdb.Box(r.x0, y0, r.x1, y1))
    clip = kdb.Region(kdb.Box(-10000, lo, 10000, hi))
    regions = {k: (v & clip).merged() for k, v in out.items()}
    labels = set()
    for lb in cell.labels:
        y = T.DBL_H - lb.y if flip else lb.y
        if lo <= y <= hi:
            labels.add((lb.layer, lb.text, lb.x, y))
    return {k: v for k, v in regions.items() if not v.is_empty()}, labels


def same(a, b):
    assert a[1] == b[1]
    assert sorted(a[0]) == sorted(b[0])
    for k in a[0]:
        assert (a[0][k] ^ b[0][k]).is_empty(), k


def test_frame_dbl_lower_half_is_the_row_frame():
    row = frame(Cell("uvera_trow_1", WIDTH, T.ROW_H), npc_bands=[(1000, 1300)])
    dbl = frame_dbl(Cell("uvera_tdbl_1", WIDTH, T.DBL_H, site=T.DBL_SITE),
                    npc_bands=[(1000, 1300), (T.DBL_H - 1300, T.DBL_H - 1000)])
    same(shapes(row, -1000, MID_Y), shapes(dbl, -1000, MID_Y))
    same(shapes(dbl, -1000, MID_Y), shapes(dbl, -1000, MID_Y, flip=True))


def test_frames_refuse_the_other_height():
    with pytest.raises(GeometryError, match="uvera_dbl"):
        frame_dbl(Cell("uvera_t", WIDTH, T.ROW_H))
    with pytest.raises(GeometryError, match="uvera_dbl"):
        frame_dbl(Cell("uvera_t", WIDTH, T.DBL_H))
    with pytest.raises(GeometryError, match="unithd"):
        frame(Cell("uvera_t", WIDTH, T.DBL_H, site=T.DBL_SITE))


def test_mirrored_band():
    assert mirrored((T.NWELL_Y0, T.NWELL_Y1)) == [(1305, 4135)]
    assert mirrored((1250, 2720)) == [(1250, 4190)]
    assert mirrored((1250, 2715)) == [(1250, 2715), (2725, 4190)]
    with pytest.raises(GeometryError):
        mirrored((2720, 2900))


# Cell fields

def test_symmetry():
    assert flop().symmetry == "Y"
    assert CELLS["uvera_xor2_1"]().symmetry == "X Y"


@pytest.mark.parametrize("fields,match", [
    ({"height": T.ROW_H}, "needs 5440"),
    ({"site": "unithddbl"}, "unknown site"),
    ({"width": WIDTH + 5}, "whole number"),
])
def test_cell_off_its_site_fails(fields, match):
    with pytest.raises(GeometryError, match=match):
        flop(**fields).check()


# LEF

def lef_shapes(text):
    """PIN name (or OBS) -> layer -> list of boxes in nm."""
    out, name, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            out[name] = {}
        elif words == ["OBS"]:
            name = "OBS"
            out[name] = {}
        elif words[:1] == ["LAYER"] and name:
            layer = words[1]
            out[name].setdefault(layer, [])
        elif words[:1] == ["RECT"]:
            out[name][layer].append(tuple(round(float(v) * 1000) for v in words[1:5]))
        elif words == ["END", name] or (words == ["END"] and name == "OBS"):
            name = None
    return out


def header(text, keyword):
    return re.search(rf"^  {keyword} (.*) ;$", text, re.M).group(1)


def test_flop_lef():
    cell = flop()
    text = lef.text(cell)
    assert header(text, "SITE") == "uvera_dbl"
    assert header(text, "SYMMETRY") == "Y"
    assert header(text, "SIZE") == "1.840 BY 5.440"
    got = lef_shapes(text)
    W = cell.width
    assert got["VGND"] == {"met1": [(0, -240, W, 240), (0, 5200, W, 5680)]}
    assert got["VPWR"] == {"met1": [(0, 2480, W, 2960)]}
    assert got["VNB"] == {"pwell": [(0, 0, W, 1305), (0, 4135, W, 5440)]}
    assert got["VPB"] == {"nwell": [(-190, 1305, W + 190, 4135)]}
    assert got["D"] == {"li1": [(605, 1105, 775, 1700)]}
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_a_pins_met1_is_port_not_obstruction():
    cell = flop()
    cell.add("met1", 620, 1120, 760, 1500, net="D")
    got = lef_shapes(lef.text(cell))
    assert got["D"]["met1"] == [(620, 1120, 760, 1500)]
    assert "met1" not in got.get("OBS", {}) or (620, 1120, 760, 1500) not in got["OBS"]["met1"]


@pytest.mark.parametrize("name", sorted(CELLS) + ["uvera_tflop_1"])
def test_lef_rects_disjoint_and_exact(name):
    cell = flop() if name == "uvera_tflop_1" else CELLS[name]()
    drawn = [r for r in cell.rects if r.purpose == "drawing"]
    got = lef_shapes(lef.text(cell))
    for pin, layers in got.items():
        for layer, boxes in layers.items():
            if layer == "pwell":
                continue
            if pin == "OBS":
                nets = lambda r: r.net not in cell.pins and (layer == "li1" or r.net not in ("VGND", "VPWR"))
            else:
                nets = lambda r: r.net == pin
            want = [(r.x0, r.y0, r.x1, r.y1) for r in drawn if r.layer == layer and nets(r)]
            assert want, (pin, layer)
            assert_disjoint_cover(boxes, want)


def test_row_cell_keeps_its_site():
    text = lef.text(CELLS["uvera_xor2_1"]())
    assert header(text, "SITE") == "unithd"
    assert header(text, "SYMMETRY") == "X Y"
    assert lef_shapes(text)["VNB"] == {"pwell": [(0, 0, 3220, 1305)]}


def test_lef_pin_without_shapes_fails():
    cell = flop()
    cell.rects = [r for r in cell.rects if r.net != "Q"]
    with pytest.raises(GeometryError, match="Q li1"):
        lef.text(cell)


# .mag

def mag_property(text, name):
    return re.search(rf"^string {name} (.*)$", text, re.M).group(1)


def test_mag_site_and_symmetry():
    text = mag.text(flop())
    assert mag_property(text, "LEFsite") == "uvera_dbl"
    assert mag_property(text, "LEFsymmetry") == "Y"
    assert mag_property(text, "FIXED_BBOX") == f"0 0 {WIDTH // 5} {T.DBL_H // 5}"
    row = mag.text(CELLS["uvera_xor2_1"]())
    assert mag_property(row, "LEFsite") == "unithd"
    assert mag_property(row, "LEFsymmetry") == "X Y"


# Verilog

TESTBENCH = """\
`timescale 1ns / 1ps
module tb;
    reg CLK = 0, D = 0;
    wire Q;
    uvera_tflop_1 dut (.Q(Q), .CLK(CLK), .D(D));
    reg old;
    task clock_in(input value);
        begin
            D = value;
            old = Q;
            #5 CLK = 1;
            #0.1 if (Q !== old) begin $display("FAIL: Q = %b before its clock-to-Q delay", Q); $finish; end
            #1.9 if (Q !== value) begin $display("FAIL: Q = %b after clocking in %b", Q, value); $finish; end
            D = ~value;
            #2 if (Q !== value) begin $display("FAIL: Q = %b moved with D, clock high", Q); $finish; end
            CLK = 0;
            #5 if (Q !== value) begin $display("FAIL: Q = %b moved with the falling clock", Q); $finish; end
            $display("clocked in %b, Q = %b", value, Q);
        end
    endtask
    initial begin
        clock_in(1);
        clock_in(0);
        clock_in(1);
        $display("PASS");
        $finish;
    end
endmodule
"""


def run(args, folder):
    exe = shutil.which(args[0])
    if exe is None:
        pytest.fail(f"{args[0]} is not on PATH")
    proc = subprocess.run([exe, *args[1:]], cwd=folder, capture_output=True, text=True, timeout=60)
    if proc.returncode:
        pytest.fail(f"{' '.join(args)} exited with {proc.returncode}:\n{proc.stdout}{proc.stderr}")
    return proc.stdout + proc.stderr


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_flop_model_clocks_in_data(tmp_path, defines):
    delays = {("CLK", "Q", "rising_edge"): (0.3, 0.4), ("CLK", "D", "setup_rising"): 0.1,
              ("CLK", "D", "hold_rising"): -0.05}
    (tmp_path / "uvera_tflop_1.v").write_text(verilog.text(flop(), delays))
    (tmp_path / "tb.v").write_text(TESTBENCH)
    run(["iverilog", "-gspecify", *defines, "-o", "tb.vvp", "tb.v", "uvera_tflop_1.v"], tmp_path)
    log = run(["vvp", "-n", "tb.vvp"], tmp_path)
    print(log)
    assert "FAIL" not in log
    assert log.count("clocked in") == 3 and "PASS" in log


def test_flop_model_text():
    delays = {("CLK", "Q", "rising_edge"): (0.3, 0.4), ("CLK", "D", "setup_rising"): 0.1,
              ("CLK", "D", "hold_rising"): -0.05}
    text = verilog.text(flop(), delays)
    assert text.startswith(verilog.HEADER)
    assert "    reg IQ;\n    always @(posedge CLK)\n        IQ <= D;\n    assign Q = IQ;\n" in text
    assert "        (posedge CLK => (Q +: D)) = (0.300, 0.400);\n" in text
    assert "        $setuphold(posedge CLK, D, 0.100, -0.050);\n" in text
    delays[("CLK", "D", "hold_rising")] = 0.05
    assert "        $setuphold(posedge CLK, D, 0.100, 0.050);\n" in verilog.text(flop(), delays)
    zero = verilog.text(flop())
    assert "(0.000, 0.000)" in zero and "$setuphold(posedge CLK, D, 0.000, 0.000)" in zero
    assert "// specify: all delays 0.000" in zero


@pytest.mark.parametrize("fields,match", [
    ({"sequential": {"clock": "CK", "data": "D", "state": "IQ"}}, "clock 'CK' is not an input pin"),
    ({"sequential": {"clock": "CLK", "data": "Q", "state": "IQ"}}, "data 'Q' is not an input pin"),
    ({"sequential": {"clock": "CLK", "data": "CLK", "state": "IQ"}}, "data 'CLK'|both"),
    ({"sequential": {"clock": "CLK", "data": "D", "state": "Q"}}, "bad state name"),
    ({"sequential": {"clock": "CLK", "data": "D", "state": "I Q"}}, "bad state name"),
    ({"sequential": {"clock": "CLK", "data": "D"}}, "keys"),
    ({"pins": {"CLK": "input", "D": "input", "Q": "output", "EN": "input"}}, "EN"),
    ({"function": {"Q": "D"}}, "neither IQ nor !IQ"),
])
def test_garbled_flop_fails(fields, match):
    with pytest.raises(GeometryError, match=match):
        verilog.text(flop(**fields))


def test_inverted_output():
    text = verilog.text(flop(function={"Q": "!IQ"}))
    assert "assign Q = ~IQ;" in text and "(posedge CLK => (Q -: D))" in text


@pytest.mark.parametrize("cell", [flop, CELLS["uvera_xor2_1"]])
def test_delay_for_a_missing_arc_fails(cell):
    with pytest.raises(ValueError, match="does not have"):
        verilog.text(cell(), {("CLK", "X", "rising_edge"): (0.1, 0.1)})


# datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMITTED = str(ROOT / "views/lib/uvera__{corner}.lib")

SMALL_LIB = """/* a small library */
library ("small") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    cell ("uvera_dqcmp_1") {
        leakage_power () { value : 0.01; when : "!D&!Q"; }
        leakage_power () { value : 0.03; when : "D&Q"; }
        pin ("D") { direction : "input"; capacitance : %(d)s; }
        pin ("Q") { direction : "input"; capacitance : %(q)s; }
        pin ("CHG") {
            direction : "output";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.1");
                    index_2("%(loads)s");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
"""


def small(d="0.0025", q="0.002", loads="0.0005, 0.0025, 0.005"):
    return parse(SMALL_LIB % {"d": d, "q": q, "loads": loads})


def tables(text):
    """The Markdown tables of a page, each as its list of lines."""
    out, block = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            block.append(line)
        elif block:
            out.append(block)
            block = []
    return out


@pytest.mark.parametrize("name", ["uvera_xor2_1", "uvera_dqcmp_1"])
def test_row_datasheet_names_both_corners(name):
    libs = datasheet.libraries(COMMITTED)
    assert not datasheet.missing(libs), "the committed Liberty of both corners is needed"
    text = datasheet.text(CELLS[name](), libs)
    print(f"{name}: {len(text.splitlines())} lines")
    assert "not committed yet" not in text
    results = text.split("## Results")[1]
    for corner in datasheet.CORNERS:
        assert f"capacitance at {corner} (fF)" in text
        assert sum(line.startswith(f"| {corner} ") for line in results.splitlines()) == 5, corner
    assert ("below D" in text) == (name == "uvera_dqcmp_1")
    for block in tables(text):
        assert len({len(line) for line in block}) == 1, block[0]


@pytest.mark.parametrize("name", ["uvera_scff_1", "uvera_scffm_1"])
def test_flop_timing_table_names_its_own_cell(name):
    libs = datasheet.libraries(COMMITTED)
    text = datasheet.text(CELLS[name](), libs)
    timing = text.split("## Timing")[1]
    short = name.removeprefix("uvera_")
    head = next(line for line in timing.splitlines() if line.startswith("| figure"))
    print(head)
    assert f"| {short}, tt_025C_1v80 " in head and f"| {short}, ss_100C_1v60 " in head


@pytest.mark.parametrize("loads,j", [
    ("0.001, 0.0023, 0.0029", 1),    # the smaller neighbour is nearer
    ("0.001, 0.0021, 0.0027", 2),    # the larger neighbour is nearer
])
def test_datasheet_picks_the_nearest_load(loads, j):
    table = small(loads=loads).one("cell", "uvera_dqcmp_1").one("pin", "CHG").one("timing").one("cell_rise")
    value, slew, load, got = datasheet.delay(table)
    assert (got, value, slew, load) == (j, j + 1.0, 0.01, [float(v) for v in loads.split(",")][j])


@pytest.mark.parametrize("q,d,word", [("0.002", "0.0025", "below"), ("0.003", "0.0025", "above")])
def test_q_against_d_sentence(q, d, word):
    lib = small(d=d, q=q)
    text = datasheet.q_against_d("uvera_dqcmp_1", {corner: lib for corner in datasheet.CORNERS})
    print(text)
    for corner in datasheet.CORNERS:
        assert f"At {corner} Q presents {float(q) * 1000:.2f} fF and D 2.50 fF, so Q is 0.50 fF (20.0%) {word} D." in text


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("capacitance : 0.0025;", "capacitance : ;"), "not 'name : value ;'"),
    (lambda t: t.rsplit("}", 2)[0], "not closed"),
    (lambda t: t.replace('cell ("uvera_dqcmp_1")', 'cell ("uvera_other_1")'), "0 groups cell uvera_dqcmp_1"),
    (lambda t: t, "0 groups cell_fall"),
    (lambda t: t.replace('index_1("0.01', 'index_1("0.02'), "kit cell_rise index"),
    (lambda t: t.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "units"),
])
def test_garbled_liberty_fails(tmp_path, edit, match):
    # take the kit's first three loads, so only the edit can fail
    text = SMALL_LIB % {"d": "0.0025", "q": "0.002", "loads": "0.0005, 0.00115738, 0.00267906"}
    for corner in datasheet.CORNERS:
        (tmp_path / f"uvera__{corner}.lib").write_text(edit(text))
    with pytest.raises(LibertyError, match=match) as failed:
        datasheet.text(CELLS["uvera_dqcmp_1"](), datasheet.libraries(str(tmp_path / "uvera__{corner}.lib")))
    print(failed.value)


def test_missing_liberty_gives_no_tables(tmp_path):
    libs = datasheet.libraries(str(tmp_path / "uvera__{corner}.lib"))
    assert datasheet.missing(libs) == list(datasheet.CORNERS)
    for name in ("uvera_xor2_1", "uvera_dqcmp_1", "uvera_scff_1"):
        text = datasheet.text(CELLS[name](), libs)
        assert "The Liberty is not committed yet for tt_025C_1v80 and ss_100C_1v60" in text, name
        assert "cell_rise" not in text and "CLK->Q, Q rising" not in text and "capacitance at" not in text


@pytest.mark.parametrize("corner", datasheet.CORNERS)
def test_the_gate_delay_added_to_the_pairs_hold_meets_the_clock_study(corner):
    """Hand check of the datasheet's dlclkp_1 + dfxtp_1 hold: the kit's
    CLK->GCLK delay it adds against the gate's lag in the clock study, where
    the pair's CLK->Q less dfxtp_1's is the gate's delay at a clkbuf_1 slew."""
    gate, kit = datasheet.kit_cell(corner, datasheet.GATE), datasheet.kit_cell(corner, datasheet.REFERENCE)
    lag = datasheet.delay(datasheet.arc(gate, "GCLK", "CLK").one("cell_rise"),
                          datasheet.capacitance(kit, "CLK"))[0] * 1000
    study = datasheet.clock_study()[corner]
    for edge in ("rise", "fall"):
        measured = study["gated"][f"tcq_{edge}_ps"] - study["dfxtp_1"][f"tcq_{edge}_ps"]
        print(f"{corner} Q {edge}: the kit's CLK->GCLK {lag:.1f} ps, the study's lag {measured:.1f} ps")
        # the Liberty's entry is at a 10 ps CLK slew, the study's through clkbuf_1
        assert 0.65 * measured < lag < 1.0 * measured


# the mitigated flop's datasheet: rows it misses

def mitigated_figures(e_held, m3):
    """Clock and stress figures of scffm_1 at both corners, all within their rows but two."""
    clock_of = {"uvera_scffm_1": {"e_held_ratio": e_held, "overhead_ratio": 1.0, "clk_cap_ratio": 0.5}}
    shares = {"uvera_scffm_1": {"M2": 0.1, "M3": m3, "M6": 0.1, "M7": 0.1, "M26": 0.1, "M30": 0.1}}
    return ({corner: clock_of for corner in datasheet.CORNERS},
            {corner: shares for corner in datasheet.CORNERS})


def test_misses_name_a_row_just_past_its_limit():
    cell = CELLS["uvera_scffm_1"]()
    rows = {(figure, stretch): limit for figure, limit, stretch in datasheet.limits_of(cell.name)}
    e_limit, m3_limit = rows["clock_scffm_1.e_held_ratio", False], rows["stress_scffm_1.M3", False]
    stretch = rows["clock_scffm_1.e_held_ratio", True]
    print(f"rows: held energy {e_limit} (stretch {stretch}), M3 {m3_limit}")
    assert datasheet.misses(cell, *mitigated_figures(stretch, m3_limit)) == []

    # step just past the stretch row, then past the row itself
    past_stretch = datasheet.misses(cell, *mitigated_figures(stretch + 0.001, m3_limit))
    assert len(past_stretch) == 2 and all("stretch row" in m for m in past_stretch)
    missed = datasheet.misses(cell, *mitigated_figures(e_limit + 0.001, m3_limit + 0.001))
    print("\n".join(missed))
    assert sum("against the row's 0.7" in m for m in missed) == 2
    assert sum("stress_scffm_1.M3 is 0.351" in m for m in missed) == 2


def test_misses_refuse_a_missing_figure():
    cell = CELLS["uvera_scffm_1"]()
    study, shares = mitigated_figures(0.5, 0.1)
    del shares[datasheet.TT]["uvera_scffm_1"]["M30"]
    with pytest.raises(GeometryError, match="stress_scffm_1.M30"):
        datasheet.misses(cell, study, shares)
