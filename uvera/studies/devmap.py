"""Extracted devices by schematic name"""
import pathlib
import re
from dataclasses import dataclass

MODELS = {
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__special_nfet_01v8": "nfet",
}
WIDTH_TOLERANCE = 0.01


class MapError(ValueError):
    pass


@dataclass
class Extracted:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float          # um


def key(kind, d, g, s, b):
    """Type, gate, unordered diffusions and bulk, case-blind."""
    return (kind, g.lower(), tuple(sorted((d.lower(), s.lower()))), b.lower())


def natural(name):
    return [int(p) if p.isdigit() else p for p in re.split(r"(\d+)", name)]


def read(text, cell=None):
    """Transistors of a flat extracted subcircuit; a line that does not parse raises."""
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    # find the subcircuit body
    body, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MapError(f"garbled line: {line!r}")
            inside = cell is None or words[1] == cell
            found = found or inside
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if not found:
        raise MapError(f"no subcircuit {cell} in the netlist" if cell else "the netlist holds no subcircuit")

    # parse the transistors
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() in "CR":
            continue
        if words[0][0].upper() not in "XM":
            raise MapError(f"garbled line: {line!r}")
        positional = [w for w in words if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if len(positional) != 6 or positional[5] not in MODELS or "w" not in params:
            raise MapError(f"garbled line: {line!r}")
        try:
            width = float(params["w"])
        except ValueError:
            raise MapError(f"garbled line: {line!r}")
        if not width > 0:
            raise MapError(f"garbled line: {line!r}")
        name, d, g, s, b, model = positional
        devices.append(Extracted(name, MODELS[model], d, g, s, b, width))
    if not devices:
        raise MapError("the netlist holds no transistors")
    return devices


def match(schematic, extracted):
    """Schematic name -> extracted instance names; fingers of one key form a group.

    Every fault found is collected, so one error names all of them."""
    groups = {}
    for e in extracted:
        groups.setdefault(key(e.kind, e.d, e.g, e.s, e.b), []).append(e)
    wanted = {}
    for dev in schematic:
        wanted.setdefault(key(dev.kind, dev.d, dev.g, dev.s, dev.bulk), []).append(dev)

    errors, out = [], {}
    for k, devs in wanted.items():
        names = ", ".join(d.name for d in devs)
        if len(devs) > 1:
            errors.append(f"ambiguous: {names} share {describe(k)}")
            continue
        dev = devs[0]
        group = groups.get(k)
        if not group:
            errors.append(f"missing: {dev.name} ({describe(k)}) has no extracted device")
            continue
        total = sum(e.w for e in group)
        fingers = sorted((e.name for e in group), key=natural)
        if abs(total * 1000 - dev.w) > WIDTH_TOLERANCE * dev.w:
            errors.append(f"width: {dev.name} is {dev.w / 1000:g} um, {' + '.join(fingers)} sum to {total:g} um")
            continue
        out[dev.name] = fingers

    # report extracted groups left over
    for k, group in groups.items():
        if k not in wanted:
            fingers = ", ".join(sorted((e.name for e in group), key=natural))
            errors.append(f"missing: extracted {fingers} ({describe(k)}) has no schematic device")
    if errors:
        raise MapError("; ".join(errors))
    return {d.name: out[d.name] for d in schematic}


def describe(k):
    kind, gate, (a, b), bulk = k
    return f"{kind} gate {gate}, diffusions {a} {b}, bulk {bulk}"


def device_map(schematic, netlist, cell=None):
    """Map a schematic onto an extracted netlist file or text."""
    if isinstance(netlist, pathlib.Path):
        if not netlist.is_file():
            raise MapError(f"netlist missing: {netlist}")
        netlist = netlist.read_text()
    return match(schematic, read(netlist, cell))
