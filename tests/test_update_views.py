"""update-views on a copy of the project"""
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

from uvera.char.libparse import parse
from uvera.views import update

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT, SS = "lib/uvera__tt_025C_1v80.lib", "lib/uvera__ss_100C_1v60.lib"

# xor2_1's A falling cell_rise at the smallest slew and the load nearest 2.5 fF, which its
# Verilog (0.128 ns) and datasheet (127.8 ps) print; moved by 20 ps
CELL, OLD, NEW = "uvera_xor2_1", "0.1278335", "0.1478335"


def run(args, root):
    print("run:", " ".join(args))
    done = subprocess.run(args, cwd=root, capture_output=True, text=True, timeout=300)
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done


def rebuild(root):
    done = run([sys.executable, "-m", "uvera", "views", "--out", "build"], root)
    assert done.returncode == 0


def snapshot(folder):
    return {p.relative_to(folder).as_posix(): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def rebuilt(root):
    """Status of signoff's rebuilt check in root, and its failed items."""
    done = run(["signoff", "run", "signoff/uvera.toml", "--only", "rebuilt"], root)
    report = json.loads((root / "build/signoff/uvera/report.json").read_text())
    check = report["checks"]["rebuilt"]
    return check["status"], [item["name"] for item in check["items"] if item["status"] != "pass"]


def move_delay(lib):
    text = lib.read_text()
    at = text.index(OLD, text.index(f'cell ("{CELL}")'))
    lib.write_text(text[:at] + NEW + text[at + len(OLD):])
    timing = parse(lib.read_text()).one("cell", CELL).one("pin", "X").find("timing")[0]
    assert timing.attrs["related_pin"] == "A" and timing.attrs["timing_sense"] == "negative_unate"
    assert timing.one("cell_rise").numbers("values")[2] == float(NEW)
    print(f"moved {CELL} A -> X cell_rise from {OLD} to {NEW} ns in {lib}")


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    """A copy of the project with a whole build/views, its Liberty the committed one."""
    root = tmp_path_factory.mktemp("template") / "uvera"
    print(f"copy the project to {root}")
    for name in ("uvera", "signoff", "tests/cases", "views"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    rebuild(root)
    shutil.copytree(root / "views/lib", root / "build/views/lib")
    return root


@pytest.fixture
def project(template, tmp_path):
    root = tmp_path / "uvera"
    shutil.copytree(template, root, symlinks=True)
    return root


def refused(root, *named):
    """update-views refuses, names each of named, and leaves views/ as it was."""
    before = snapshot(root / "views")
    with pytest.raises(update.UpdateError) as failed:
        update.update(root)
    print("refused:", failed.value)
    for text in named:
        assert text in str(failed.value)
    assert snapshot(root / "views") == before


# whole build

def test_whole_build_has_no_faults(project):
    print("check a whole build/views")
    assert update.faults(project / "build/views") == []


def test_whole_build_is_committed(project):
    print("add a stale view, update, and compare views/ with build/views")
    (project / "views/cdl/uvera_gone_1.cdl").write_text("* a cell no longer drawn\n")
    update.update(project)
    assert snapshot(project / "views") == snapshot(project / "build/views")


# partial build

@pytest.mark.parametrize("path", ["cdl/uvera_dqcmp_1.cdl", "mag/uvera_scff_1.mag", "lef/uvera_site.lef",
                                  "verilog/uvera_scffm_1.v", "doc/uvera_xor2_1.md", SS, TT])
def test_one_missing_file_is_refused(project, path):
    print(f"remove build/views/{path}")
    (project / "build/views" / path).unlink()
    refused(project, f"missing {path}")


def test_one_cell_rebuilt_is_refused(project):
    print("rebuild uvera_dqcmp_1 alone into an empty build/views")
    shutil.rmtree(project / "build/views")
    done = run([sys.executable, "-m", "uvera", "views", "--out", "build", "--cell", "uvera_dqcmp_1"], project)
    assert done.returncode == 0
    shutil.copytree(project / "views/lib", project / "build/views/lib")
    refused(project, "missing cdl/uvera_scff_1.cdl", "missing doc/uvera_scffm_1.md", "missing lef/uvera_xor2_1.lef")


def test_liberty_without_one_cell_is_refused(project):
    print(f"rename uvera_scffm_1 in build/views/{TT}")
    lib = project / "build/views" / TT
    lib.write_text(lib.read_text().replace('cell ("uvera_scffm_1")', 'cell ("uvera_other_1")'))
    refused(project, f"{TT} lacks cell uvera_scffm_1")


def test_cli_refuses_and_names_the_corner(project):
    print(f"remove build/views/{SS} and run uvera update-views")
    (project / "build/views" / SS).unlink()
    before = snapshot(project / "views")
    done = run([sys.executable, "-m", "uvera", "update-views", "--root", str(project)], ROOT)
    assert done.returncode == 1
    assert f"missing {SS}" in done.stderr
    assert snapshot(project / "views") == before


# garbled or missing build

def test_missing_build_is_refused(project):
    print("remove build/views")
    shutil.rmtree(project / "build/views")
    refused(project, "no folder")


def test_build_that_is_a_file_is_refused(project):
    print("put a file in place of build/views")
    shutil.rmtree(project / "build/views")
    (project / "build/views").write_text("views\n")
    refused(project, "no folder")


@pytest.mark.parametrize("path,text,named", [
    ("cdl/uvera_xor2_1.cdl", "", "garbled cdl/uvera_xor2_1.cdl"),
    ("lef/uvera_dqcmp_1.lef", None, "garbled lef/uvera_dqcmp_1.lef"),
    ("mag/uvera_scff_1.mag", "\x00\xff\x00", "garbled mag/uvera_scff_1.mag"),
    (TT, None, f"garbled {TT}"),
    (SS, 'cell ("uvera_xor2_1") { area : 1 ; }', f"garbled {SS} (its top group is cell"),
])
def test_garbled_file_is_refused(project, path, text, named):
    file = project / "build/views" / path
    if text is None:
        print(f"cut build/views/{path} in half")
        text = file.read_text()[:len(file.read_text()) // 2]
    else:
        print(f"write {text!r} into build/views/{path}")
    file.write_text(text)
    refused(project, named)


def test_liberty_the_rebuild_cannot_read_is_put_back(project):
    print(f"drop {CELL}'s cell_rise tables from build/views/{TT}, which only the rebuild reads")
    lib = project / "build/views" / TT
    lib.write_text(lib.read_text().replace("cell_rise (", "rise_power ("))
    assert update.faults(project / "build/views") == []
    refused(project, "uvera views failed")


# R38: the views are rebuilt from the new Liberty

def test_moved_delay_leaves_rebuilt_clean(project):
    move_delay(project / "build/views" / TT)
    update.update(project)
    assert "(A -=> X) = (0.148, " in (project / f"views/verilog/{CELL}.v").read_text()
    assert "| 147.8 " in (project / f"views/doc/{CELL}.md").read_text()

    print("rebuild as CI does, then signoff's rebuilt check")
    rebuild(project)
    assert rebuilt(project) == ("pass", [])


def test_moved_delay_in_the_old_order_fails_rebuilt(project):
    move_delay(project / "build/views" / TT)
    print("old order: rebuild from the committed Liberty, then copy everything at once")
    rebuild(project)
    shutil.rmtree(project / "views")
    shutil.copytree(project / "build/views", project / "views")

    print("rebuild as CI does, then signoff's rebuilt check")
    rebuild(project)
    status, failed = rebuilt(project)
    assert status == "fail"
    assert failed == [f"views/verilog/{CELL}.v", f"views/doc/{CELL}.md"]
