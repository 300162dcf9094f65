"""Bisection inside an ngspice control block"""
import re

STEPS_FULL = 14


class SearchError(ValueError):
    pass


# Vectors a search keeps across transients must exist before the first
# transient, because `destroy all` drops what a transient's plot holds. A
# measure must not share a name with them: reads find the kept one first.
KEPT = ("tref", "s", "lo", "hi", "lo_ps", "hi_ps", "tried_hi", "tried_lo", "n", "s_ps", "tcq_ps", "ok", "tcq",
        "r", "lvl", "up", "down", "peak",
        *(f"{name}{k}" for k in range(1, 5) for name in ("tref", "d", "c")), *(f"d{k}_ps" for k in range(1, 5)))


def declare(names):
    """Control lines creating vectors in the constant plot."""
    return [f"let {n} = 0" for n in names]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORD = {
    "ref": rf"([01]) ({NUMBER})",
    "window": rf"({NUMBER}) ({NUMBER})",
    "step": rf"(\d+) ({NUMBER}) ([01]) ({NUMBER})",
    "end": rf"(top|bottom) ({NUMBER}) ([01]) ({NUMBER})",
    "result": rf"({NUMBER})",
}


def reference(tag, value, step_lines, init=("let tref = 1",), keep=("let tref = tcq",), judge=()):
    """Control lines of the unhurried run at s = value whose CLK->Q sets the
    10% push-out limit of the searches after it.

    judge: lines that judge the run again against the limit it has just
    set, as a run at the top of a window would be judged."""
    return [f"* reference {tag}", *init, f"let s = {value}", *step_lines, *keep, *judge,
            "let s_ps = s*1e12", f"echo \"ref {tag} $&ok $&s_ps\""]


def halve(tag, window, steps, step_lines, top_passed=False):
    """Control lines that halve `window` `steps` times for the least passing s.

    An end of the window is run only if no halving has landed beside it, so
    after one halving at most one end is run. top_passed: the top of the
    window is the reference run, which has passed."""
    def end(side, value, flag):
        return [f"if {flag} eq 0", f"let s = {value}", *step_lines, "let s_ps = s*1e12", "let tcq_ps = tcq*1e12",
                f"echo \"end {tag} {side} $&s_ps $&ok $&tcq_ps\"", "end"]

    return [f"* search {tag}",
            f"let lo = {window[0]}", f"let hi = {window[1]}",
            "let lo_ps = lo*1e12", "let hi_ps = hi*1e12",
            f"echo \"window {tag} $&lo_ps $&hi_ps\"",
            f"let tried_hi = {int(top_passed)}", "let tried_lo = 0",
            "let n = 0", f"while n lt {steps}",
            "let s = (lo + hi) / 2", *step_lines,
            "if ok", "let hi = s", "let tried_hi = 1", "else", "let lo = s", "let tried_lo = 1", "end",
            "let s_ps = s*1e12", "let tcq_ps = tcq*1e12",
            f"echo \"step {tag} $&n $&s_ps $&ok $&tcq_ps\"",
            "let n = n + 1", "end",
            *end("top", "hi", "tried_hi"), *end("bottom", "lo", "tried_lo"),
            "let hi_ps = hi*1e12",
            f"echo \"result {tag} $&hi_ps\""]


def most(steps, top_passed=False):
    """Transients a halving search may run: its halvings and the ends it may check."""
    return steps + (1 if steps or top_passed else 2)


def records(log, tag):
    """Record lines of one tag by kind, in log order, each checked for form."""
    found = {kind: [] for kind in RECORD}
    for m in re.finditer(rf"^(ref|window|step|end|result) {re.escape(tag)}(?: (.*))?$", log, re.M):
        kind, rest = m.group(1), m.group(2) or ""
        fields = re.fullmatch(RECORD[kind], rest.strip())
        if fields is None:
            raise SearchError(f"{tag}: garbled {kind} line {m.group(0)!r}")
        found[kind].append((m.start(), fields.groups()))
    return found


def read_reference(log, tag):
    """(position, s in ps) of the reference run of one tag, which must have passed."""
    ref = records(log, tag)["ref"]
    if len(ref) != 1:
        raise SearchError(f"{tag}: {len(ref)} reference runs, not 1")
    position, (ok, s) = ref[0]
    if float(ok) != 1:
        raise SearchError(f"{tag}: the unhurried reference run did not pass")
    return position, float(s)


def read(log, tag, steps, width=None, top=None, after=None):
    """(least passing s, final width, transients) in ps of one halving search,
    checked against its own record.

    Exactly `steps` halvings, each at the midpoint, must be followed by a run
    of every end no halving landed beside: a top that passes and a bottom that
    fails. width: the window's width in ps; top: the s of the reference run
    that stands for the top; after: the position in the log the record must
    follow."""
    found = records(log, tag)
    window, result = found["window"], found["result"]
    if len(window) != 1 or len(result) != 1:
        raise SearchError(f"{tag}: search record incomplete (window {len(window)}, result {len(result)})")
    lines = [window[0], *found["step"], *found["end"], result[0]]
    order = [position for position, _ in lines]
    if order != sorted(order) or (after is not None and order[0] < after):
        raise SearchError(f"{tag}: search record out of order")
    lo, hi = (float(v) for v in window[0][1])
    if not lo < hi:
        raise SearchError(f"{tag}: empty window {lo:g} to {hi:g} ps")
    close = lambda a, b: abs(a - b) <= 2e-5 * abs(b) + 0.01
    if width is not None and abs(hi - lo - width) > 1e-5 * (abs(lo) + abs(hi)) + 0.01:
        raise SearchError(f"{tag}: window {lo:g} to {hi:g} ps is not {width:g} ps wide")
    if top is not None and not close(top, hi):
        raise SearchError(f"{tag}: the reference ran at {top:g} ps, not at the window top {hi:g} ps")

    # replay the halvings
    halvings = found["step"]
    if len(halvings) != steps:
        raise SearchError(f"{tag}: {len(halvings)} halvings, not {steps}: the search is unconverged")
    tried = {"top": top is not None, "bottom": False}
    for k, (_, (n, s, ok, _tcq)) in enumerate(halvings):
        if int(n) != k:
            raise SearchError(f"{tag}: halving {k} is numbered {n}")
        mid = (lo + hi) / 2
        if not close(float(s), mid):
            raise SearchError(f"{tag}: halving {k} tried {s} ps, not the midpoint {mid:.4f} ps")
        if float(ok) == 1:
            hi, tried["top"] = mid, True
        else:
            lo, tried["bottom"] = mid, True

    # check the ends no halving landed beside
    ends = {side: (float(s), float(ok)) for _, (side, s, ok, _tcq) in found["end"]}
    if len(ends) != len(found["end"]) or set(ends) != {side for side, done in tried.items() if not done}:
        raise SearchError(f"{tag}: ends run {sorted(ends)}, "
                          f"not those no halving landed beside {sorted(k for k, v in tried.items() if not v)}")
    for side, (s, ok) in ends.items():
        edge = hi if side == "top" else lo
        if not close(s, edge):
            raise SearchError(f"{tag}: the {side} end ran at {s:g} ps, not at {edge:.4f} ps")
        if ok != (side == "top"):
            raise SearchError(f"{tag}: window does not bracket (the {side} {'fails' if side == 'top' else 'passes'})")
    if not close(float(result[0][1][0]), hi):
        raise SearchError(f"{tag}: result {result[0][1][0]} ps is not the last passing value {hi:.4f} ps")
    return hi, hi - lo, steps + len(ends)


def frame_record(tag, names):
    """Control lines that print the named delays of the run just made, in ps."""
    lines = [f"let {n}_ps = {n}*1e12" for n in names]
    return lines + [f"echo \"frame {tag} {' '.join(f'$&{n}_ps' for n in names)}\""]


def read_frame(log, tag):
    """The delays (ps) of the one frame record of `tag`."""
    found = re.findall(rf"^frame {re.escape(tag)}( .*)?$", log, re.M)
    if len(found) != 1:
        raise SearchError(f"{tag}: {len(found)} frame records, not 1")
    values = found[0].split()
    if not values or not all(re.fullmatch(NUMBER, v) for v in values) or any(float(v) <= 0 for v in values):
        raise SearchError(f"{tag}: garbled frame record {found[0].strip()!r}")
    return tuple(float(v) for v in values)
