""".mag round trip through Magic"""
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from uvera.cells import CELLS
from uvera.geom import gds, mag
from uvera.geom.shapes import Cell, GeometryError
from uvera.tech.layers import DRAWN, LAYERS, Layer, gds_pair

# lines Magic prints after our script starts, for a clean load and GDS write
MAGIC_OK = (
    r"^Cell \S+ read from path ",
    r'^"\S+" has a zero timestamp; it should be written out$',
    r"^to establish a correct timestamp\.$",
    r"^Generating output for cell \S+$",
    r"^uvera: ",
)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def tech_file():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.tech")


def run_magic(tcl, folder):
    """Runs Magic on a Tcl script with the kit's magicrc; returns its output lines
    after the script's start marker. Fails the test on a missing binary, a
    non-zero exit or any line Magic prints that is not in MAGIC_OK."""
    exe = shutil.which("magic")
    if exe is None:
        pytest.fail("magic is not on PATH")
    rc = os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rc):
        pytest.fail(f"no magicrc at {rc}")
    script = os.path.join(folder, "run.tcl")
    with open(script, "w") as f:
        f.write('puts stdout "uvera: start"\n' + tcl + "quit -noprompt\n")
    proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", rc, script],
                          cwd=folder, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"magic exited with {proc.returncode}:\n{log}")
    if "uvera: start" not in proc.stdout:
        pytest.fail(f"magic did not run the script:\n{log}")
    after = proc.stdout.split("uvera: start", 1)[1].splitlines() + proc.stderr.splitlines()
    lines = [ln.strip() for ln in after if ln.strip()]
    bad = [ln for ln in lines if not any(re.search(p, ln) for p in MAGIC_OK)]
    if bad:
        pytest.fail("magic reported:\n" + "\n".join(bad))
    return lines


def magic_gds(cell, folder):
    """Writes cell.mag, has Magic load it and write cell.magic.gds."""
    path = mag.write(cell, os.path.join(folder, f"{cell.name}.mag"))
    out = os.path.join(folder, f"{cell.name}.magic.gds")
    run_magic(f"load {path}\ngds write {out}\n", folder)
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        pytest.fail(f"magic wrote no GDS for {cell.name}")
    return out


def read_layout(path, name):
    ly = kdb.Layout()
    ly.read(path)
    top = ly.cell(name)
    assert top is not None, f"{path} has no cell {name}"
    return ly, top


def region(ly, top, pair):
    """Merged shapes of one GDS layer/datatype, in nm."""
    li = ly.find_layer(*pair)
    r = kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))
    if abs(ly.dbu - 0.001) > 1e-12:
        r = r.transformed(kdb.ICplxTrans(ly.dbu / 0.001))
    return r.merged()


def texts(ly, top):
    """(layer, datatype, text, x nm, y nm) of every text in the cell."""
    out = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            t = s.text
            out.add((info.layer, info.datatype, t.string,
                     round(t.x * ly.dbu * 1000), round(t.y * ly.dbu * 1000)))
    return out


def probe():
    """A cell with the layers the XOR cells do not draw: taps in and out of
    the well with contacts, and met1 / via / met2."""
    c = Cell("uvera_mag_probe", 1380, 2720)
    c.add("boundary", 0, 0, 1380, 2720)
    c.add("nwell", -190, 1305, 1570, 2910)
    c.add("tap", 200, 300, 610, 710)
    c.add("licon1", 320, 420, 490, 590)
    c.add("li1", 320, 340, 490, 670)
    c.add("psdm", 75, 175, 735, 835)
    c.add("tap", 200, 2000, 610, 2410)
    c.add("licon1", 320, 2120, 490, 2290)
    c.add("li1", 320, 2040, 490, 2370)
    c.add("nsdm", 75, 1875, 735, 2535)
    c.add("met1", 800, 1000, 1150, 1350)
    c.add("via", 900, 1100, 1050, 1250)
    c.add("met2", 830, 1020, 1120, 1330)
    c.add("met1", 805, 1395, 1155, 1755)
    c.add("via", 905, 1500, 1055, 1650)
    c.add("met2", 835, 1430, 1125, 1720)
    return c


ROUND_TRIP = {**CELLS, "uvera_mag_probe": probe}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """name -> (our layout, our cell, Magic's layout, Magic's cell)."""
    out = {}
    for name, make in ROUND_TRIP.items():
        folder = str(tmp_path_factory.mktemp(name))
        cell = make()
        ours = gds.write(cell, os.path.join(folder, f"{name}.gds"))
        theirs = magic_gds(cell, folder)
        out[name] = read_layout(ours, name) + read_layout(theirs, name)
    return out


@pytest.mark.parametrize("name", sorted(ROUND_TRIP))
def test_drawn_layers_xor_empty(layouts, name):
    ly, top, mly, mtop = layouts[name]
    drawn = 0
    for layer in DRAWN:
        pair = gds_pair(layer)
        ours, theirs = region(ly, top, pair), region(mly, mtop, pair)
        diff = ours ^ theirs
        assert diff.is_empty(), f"{name} {layer} {pair}: XOR area {diff.area()} nm2 at {diff.bbox()}"
        drawn += not ours.is_empty()
    assert drawn >= 4


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pin_shapes_xor_empty(layouts, name):
    ly, top, mly, mtop = layouts[name]
    for layer in DRAWN:
        if LAYERS[layer].pin is None:
            continue
        ours, theirs = region(ly, top, LAYERS[layer].pin), region(mly, mtop, LAYERS[layer].pin)
        assert (ours ^ theirs).is_empty(), f"{name} {layer} pin"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_labels(layouts, name):
    """Magic writes every text of ours, same layer and place; a rail port
    also gets a text at the centre of its pin shape."""
    ly, top, mly, mtop = layouts[name]
    ours, theirs = texts(ly, top), texts(mly, mtop)
    assert ours, name
    assert ours <= theirs, sorted(ours - theirs)
    assert {t[:3] for t in ours} == {t[:3] for t in theirs}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_implants_cover_gates(layouts, name):
    """Each gate (diff and poly) of ours lies in the same one of nsdm / psdm in
    both GDS, psdm and hvtp exactly where it is in the nwell, and each poly
    contact lies in npc in both."""
    ly, top, mly, mtop = layouts[name]

    def r(pair, magic=False):
        return region(mly, mtop, pair) if magic else region(ly, top, pair)

    gates = r(gds_pair("diff")) & r(gds_pair("poly"))
    nwell = r(gds_pair("nwell"))
    devices = CELLS[name]().devices
    assert gates.count() == len(devices), gates.count()
    kinds = {"nfet": 0, "pfet": 0}
    for poly in gates.each():
        g = kdb.Region(poly)
        pfet = (g - nwell).is_empty()
        kinds["pfet" if pfet else "nfet"] += 1
        for magic in (False, True):
            src = "magic" if magic else "ours"
            inside = {imp: (g - r(gds_pair(imp), magic)).is_empty() for imp in ("nsdm", "psdm", "hvtp")}
            want = "psdm" if pfet else "nsdm"
            other = "nsdm" if pfet else "psdm"
            assert inside[want] and not inside[other], f"{src}: gate {poly} {inside}"
            if pfet:
                assert inside["hvtp"], f"{src}: pfet gate {poly} not in hvtp"
    assert kinds == {k: sum(d.kind == k for d in devices) for k in kinds}
    pcs = r(gds_pair("licon1")) & r(gds_pair("poly"))
    assert not pcs.is_empty()
    for magic in (False, True):
        assert (pcs - r(gds_pair("npc"), magic)).is_empty(), f"magic={magic}: poly contact outside npc"


def tech_types():
    """Magic type names of the tech file's types section: first name -> aliases."""
    names, inside = {}, False
    with open(tech_file()) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words == ["types"]:
                inside = True
            elif inside and words == ["end"]:
                break
            elif inside and len(words) == 2:
                alias = words[1].split(",")
                names[alias[0]] = alias
    return names


@pytest.mark.parametrize("name", sorted(ROUND_TRIP))
def test_text_format(name):
    cell = ROUND_TRIP[name]()
    t = mag.text(cell)
    assert t == mag.text(ROUND_TRIP[name]())
    lines = t.splitlines()
    assert lines[:4] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    assert lines[-1] == "<< end >>"
    assert f"string FIXED_BBOX 0 0 {cell.width // 5} {cell.height // 5}" in lines
    first = tech_types()
    sections = re.findall(r"^<< (\S+) >>$", t, re.M)
    for s in sections:
        if s not in ("labels", "properties", "end"):
            assert s in first, f"{s} is not a first name in the types section"
    for m in re.finditer(r"^[fr]label (\S+) ", t, re.M):
        assert m.group(1) in first, m.group(1)
    assert not {"nsdm", "psdm", "hvtp", "npc"} & set(sections)


def test_ports_in_the_cells_port_order():
    cell = CELLS["uvera_xor2_1"]()
    ports = {}
    lines = mag.text(cell).splitlines()
    for lab, port in zip(lines, lines[1:]):
        if lab.startswith("flabel") and port.startswith("port"):
            ports.setdefault(lab.split()[-1], set()).add(port)
    assert ports == {
        "A": {"port 1 nsew signal input"},
        "B": {"port 2 nsew signal input"},
        "VGND": {"port 3 nsew ground bidirectional abutment"},
        "VNB": {"port 4 nsew ground bidirectional"},
        "VPB": {"port 5 nsew power bidirectional"},
        "VPWR": {"port 6 nsew power bidirectional abutment"},
        "X": {"port 7 nsew signal output"},
    }
    # the same order as the CDL's .SUBCKT line and the LEF's pins
    from uvera.views import cdl
    subckt = next(ln for ln in cdl.text(cell).splitlines() if ln.startswith(".SUBCKT")).split()[2:]
    assert sorted(ports, key=lambda n: int(next(iter(ports[n])).split()[1])) == subckt


def test_write_file(tmp_path):
    cell = CELLS["uvera_dqcmp_1"]()
    path = mag.write(cell, str(tmp_path / "c.mag"))
    assert open(path).read() == mag.text(cell)


def test_empty_cell_raises():
    with pytest.raises(GeometryError):
        mag.text(Cell("uvera_empty", 460, 2720))


def test_implants_only_raise():
    cell = Cell("uvera_implant", 460, 2720)
    cell.add("nsdm", 0, 0, 460, 1000)
    with pytest.raises(GeometryError):
        mag.text(cell)


def test_unknown_layer_raises(monkeypatch):
    cell = Cell("uvera_unknown", 460, 2720)
    with pytest.raises(GeometryError):
        cell.add("met9", 0, 0, 460, 460)
    monkeypatch.setitem(LAYERS, "met3", Layer("met3", (70, 20), magic="metal3"))
    cell.add("li1", 0, 0, 460, 460)
    cell.add("met3", 0, 0, 460, 460)
    with pytest.raises(GeometryError, match="met3"):
        mag.text(cell)


@pytest.mark.parametrize("draw", [
    lambda c: c.add("licon1", 100, 100, 270, 270),                      # licon on nothing
    lambda c: (c.add("diff", 0, 0, 400, 400), c.add("licon1", 100, 100, 270, 270)),  # no li1
    lambda c: (c.add("li1", 0, 0, 400, 400), c.add("mcon", 100, 100, 270, 270)),     # no met1
    lambda c: (c.add("met1", 0, 0, 400, 400), c.add("met2", 0, 0, 400, 400),
               c.add("via", 100, 100, 300, 300)),                       # via not 150 square
    lambda c: (c.add("met1", 100, 100, 300, 300), c.add("met2", 0, 0, 400, 400),
               c.add("via", 125, 125, 275, 275)),                       # met1 inside via area
    lambda c: (c.add("diff", 0, 0, 400, 400), c.add("poly", 100, 0, 250, 400),
               c.add("li1", 0, 0, 400, 400), c.add("licon1", 100, 100, 270, 270)),  # licon on gate
    lambda c: (c.add("diff", 0, 0, 400, 400), c.add("nsdm", 0, 0, 400, 400),
               c.add("nwell", 0, 0, 400, 400)),                         # nsdm on diff in nwell
])
def test_unwritable_shapes_raise(draw):
    cell = Cell("uvera_bad", 460, 2720)
    draw(cell)
    with pytest.raises(GeometryError):
        mag.text(cell)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run_magic("", str(tmp_path))


def test_failed_magic_run_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="exited with 3"):
        run_magic("exit 3\n", str(tmp_path))


def test_magic_complaint_fails(tmp_path):
    bad = tmp_path / "uvera_bad.mag"
    text = mag.text(CELLS["uvera_xor2_1"]()).replace("<< ndiffc >>", "<< ndiffx >>")
    bad.write_text(text)
    with pytest.raises(pytest.fail.Exception, match="ndiffx"):
        run_magic(f"load {bad}\n", str(tmp_path))
