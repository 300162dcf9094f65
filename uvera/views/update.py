"""Commit of the built views"""
import pathlib
import shutil
import subprocess
import sys

from uvera.cells import CELLS
from uvera.char.libparse import LibertyError, parse
from uvera.char.ngspice import CORNERS

# each view, with a text it must hold and the text it must end on
VIEWS = {
    "cdl/{cell}.cdl": (".SUBCKT {cell} ", ".ENDS {cell}"),
    "mag/{cell}.mag": ("magic\n", "<< end >>"),
    "lef/{cell}.lef": ("MACRO {cell}\n", "END LIBRARY"),
    "verilog/{cell}.v": ("module {cell} ", "`endcelldefine"),
    "doc/{cell}.md": ("# {cell}\n", ""),
}
SITE = ("lef/uvera_site.lef", ("SITE uvera_dbl", "END LIBRARY"))
LIBRARY = "lib/uvera__{corner}.lib"


class UpdateError(RuntimeError):
    pass


def views(cells=CELLS):
    """Every view but the Liberty, by path under views/, with its texts."""
    out = dict([SITE])
    for cell in sorted(cells):
        for path, (head, tail) in VIEWS.items():
            out[path.format(cell=cell)] = (head.format(cell=cell), tail.format(cell=cell))
    return out


def libraries(corners=CORNERS):
    return [LIBRARY.format(corner=corner) for corner in corners]


def faults(built, cells=CELLS, corners=CORNERS):
    """What the built views lack for a commit, one line each; none if they are whole."""
    built = pathlib.Path(built)
    if not built.is_dir():
        return [f"no folder {built} (run make views and make char)"]
    out = []

    # check views
    for path, (head, tail) in views(cells).items():
        file = built / path
        if not file.is_file():
            out.append(f"missing {path}")
            continue
        text = file.read_text(errors="replace")
        if head not in text or not text.rstrip().endswith(tail):
            out.append(f"garbled {path} (no {head.strip()!r} or it does not end on {tail!r})")

    # check every library holds every cell
    for path in libraries(corners):
        file = built / path
        if not file.is_file():
            out.append(f"missing {path}")
            continue
        try:
            lib = parse(file.read_text())
        except (LibertyError, UnicodeDecodeError) as e:
            out.append(f"garbled {path} ({e})")
            continue
        if lib.kind != "library":
            out.append(f"garbled {path} (its top group is {lib.kind}, not library)")
            continue
        held = {group.name for group in lib.find("cell")}
        out += [f"{path} lacks cell {cell}" for cell in sorted(cells) if cell not in held]
    return out


def copy(built, committed, paths):
    for path in paths:
        (committed / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built / path, committed / path)
    print(f"uvera update-views: copied {len(paths)} files into {committed}")


def update(root="."):
    root = pathlib.Path(root)
    built, committed = root / "build/views", root / "views"

    # refuse a partial build
    print(f"uvera update-views: checking {built}")
    found = faults(built)
    if found:
        raise UpdateError(f"{built} is not whole, so {committed} is left as it is: " + "; ".join(found))

    # copy the Liberty first
    libs = libraries()
    saved = {path: (committed / path).read_bytes() if (committed / path).is_file() else None for path in libs}
    copy(built, committed, libs)

    # rebuild from the committed Liberty
    # The Verilog delays and the datasheets read views/lib. On a failure the old Liberty goes back,
    # so that views/lib stays the one the other committed views were made from.
    try:
        print(f"uvera update-views: rebuilding the views from {committed / 'lib'}")
        done = subprocess.run([sys.executable, "-m", "uvera", "views", "--out", "build"], cwd=root)
        if done.returncode != 0:
            raise UpdateError(f"uvera views failed (exit {done.returncode}); {committed / 'lib'} is put back")
        found = faults(built)
        if found:
            raise UpdateError(f"the rebuilt {built} is not whole; {committed / 'lib'} is put back: " + "; ".join(found))
    except BaseException:
        for path, data in saved.items():
            if data is None:
                (committed / path).unlink(missing_ok=True)
            else:
                (committed / path).write_bytes(data)
        raise

    # copy the rest
    rest = list(views())
    copy(built, committed, rest)

    # remove views of no drawn cell or corner
    keep = set(rest) | set(libs)
    for file in sorted(committed.rglob("*")):
        if file.is_file() and file.relative_to(committed).as_posix() not in keep:
            file.unlink()
            print(f"uvera update-views: removed {file}")
