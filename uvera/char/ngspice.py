"""ngspice decks and runs"""
import os
import pathlib
import re
import subprocess

import numpy as np

# signoff's own deck settings, and one thread a run
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.8),
    "ss_100C_1v60": ("ss", 100, 1.6),
}

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimError(RuntimeError):
    pass


def cores():
    """Cores this process may use: its affinity, capped by the cgroup's quota."""
    try:
        count = len(os.sched_getaffinity(0))
    except AttributeError:
        count = os.cpu_count() or 1
    try:
        quota, period = open("/sys/fs/cgroup/cpu.max").read().split()
        if quota != "max":
            count = min(count, max(1, int(int(quota) / int(period))))
    except (OSError, ValueError):
        pass
    return max(1, count)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "sky130A").is_dir():
        raise SimError(f"PDK_ROOT ({root!r}) holds no sky130A kit")
    return pathlib.Path(root)


def corner(name):
    if name not in CORNERS:
        raise SimError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def model_lines(name):
    """The combined models of one corner: the FET part of the kit's section."""
    process, temp, vdd = corner(name)
    combined = pdk_root() / "sky130A/libs.tech/combined"
    primitives = pdk_root() / "sky130A/libs.ref/sky130_fd_pr/spice"
    files = [
        combined / f"continuous/parameters_fet_{process}.spice",
        combined / "continuous/parameters_res_nom.spice",
        combined / "continuous/parameters_cap_nom.spice",
        combined / "continuous/models_global.spice",
        combined / "continuous/models_fet.spice",
        # the special nfet (an nfet under 0.42 um in a cell) is only in the legacy set
        primitives / f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
        primitives / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
    ]
    for f in files:
        if not f.is_file():
            raise SimError(f"model file missing: {f}")
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"]
    lines = [f".param {p}" for p in params]
    lines += [f".include {f}" for f in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return lines


def kit_subckt(name):
    """One subcircuit of sky130_fd_sc_hd, as the kit's SPICE file gives it."""
    path = pdk_root() / KIT_SPICE
    if not path.is_file():
        raise SimError(f"kit netlist missing: {path}")
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\s*$", path.read_text(), re.M | re.S | re.I)
    if not m:
        raise SimError(f"{path}: no subcircuit {name}")
    return m.group(0)


def run(deck, folder, name="run", timeout=1800, may_fail=()):
    """Write the deck and a .spiceinit into folder and run ngspice; returns the log.

    may_fail names the measures a search expects to fail now and then; their
    failure lines are not errors."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimError(f"{sp}: ngspice ran past {timeout} s")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    allowed = [re.compile(rf"(measure\s+|meas\s+tran\s+){re.escape(m)}\s", re.I) for m in may_fail]
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|could not find|singular matrix|timestep too small|no such vector", line, re.I)
           and "error = " not in line and not any(a.search(line) for a in allowed)]
    if done.returncode != 0 or bad:
        raise SimError(f"{sp}: ngspice failed (exit {done.returncode}): " + "; ".join(bad[:3]))
    return log


def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {scale: array, name: array, ...}; the header must name exactly
    the vectors asked for, in order, and every row must parse. A DC sweep's
    scale is v-sweep, which need not rise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"waveform file missing: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimError(f"{path}: empty waveform file")
    head = lines[0].split()
    want = [scale] + [n.lower() for n in names]
    if [h.lower() for h in head] != want:
        raise SimError(f"{path}: columns {head} are not {want}")
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as e:
        raise SimError(f"{path}: unparsed row ({e})")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(want):
        raise SimError(f"{path}: {data.shape} is not rows of {len(want)} columns")
    if (scale == "time" and np.any(np.diff(data[:, 0]) < 0)) or not np.all(np.isfinite(data)):
        raise SimError(f"{path}: time runs backwards or a value is not finite")
    return {n: data[:, k] for k, n in enumerate([scale] + list(names))}


def measures(log, names):
    """Values of `name = number` lines in a log; a missing or failed one raises."""
    out = {}
    for n in names:
        m = re.search(rf"^{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m:
            raise SimError(f"measure {n} failed or is missing")
        out[n] = float(m.group(1))
    return out
