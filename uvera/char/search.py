"""Bisection inside an ngspice control block"""
import re

STEPS_FULL = 14
STEPS_SEEDED = 11


class SearchError(ValueError):
    pass


# Vectors a search keeps across transients must exist before the first
# transient, because `destroy all` drops what a transient's plot holds. A
# measure must not share a name with them: reads find the kept one first.
KEPT = ("tref", "tref1", "tref2", "s", "lo", "hi", "lo_ps", "hi_ps", "okhi", "oklo", "n", "s_ps",
        "tcq_ps", "ok", "tcq", "d1", "d2", "c1", "c2",
        "r", "lvl", "up", "down", "peak")


def declare(names):
    """Control lines creating vectors in the constant plot."""
    return [f"let {n} = 0" for n in names]


def block(tag, window, steps, step_lines, reference, init=("let tref = 1",), keep=("let tref = tcq",)):
    """Control lines that search one point for the least passing value of `s`.

    window: two control expressions (lo, hi); step_lines: lines that set up
    and run one transient for the current `s` and leave `ok`, `tcq` and
    `qe` set; reference: the value of `s` for the unhurried run whose CLK->Q
    sets the 10% push-out limit; init and keep set that limit before and
    after the reference run."""
    lines = [f"* search {tag}", *init,
             f"let s = {reference}", *step_lines, *keep,
             f"echo \"ref {tag} $&ok\"",
             f"let lo = {window[0]}", f"let hi = {window[1]}",
             "let lo_ps = lo*1e12", "let hi_ps = hi*1e12",
             f"echo \"window {tag} $&lo_ps $&hi_ps\"",
             "let s = hi", *step_lines, "let okhi = ok",
             "let s = lo", *step_lines, "let oklo = ok",
             f"echo \"bracket {tag} $&okhi $&oklo\"",
             "let n = 0", f"while n lt {steps}",
             "let s = (lo + hi) / 2", *step_lines,
             "if ok", "let hi = s", "else", "let lo = s", "end",
             "let s_ps = s*1e12", "let tcq_ps = tcq*1e12",
             f"echo \"step {tag} $&n $&s_ps $&ok $&tcq_ps\"",
             "let n = n + 1", "end",
             "let hi_ps = hi*1e12",
             f"echo \"result {tag} $&hi_ps\""]
    return lines


def parse(log, tag, steps):
    """The searched value of one point, in ps, checked against its own record.

    Every record line must be present: the reference must pass, the window
    must hold a pass at its top and a fail at its bottom, and exactly `steps`
    halvings must lead to the printed result."""
    t = re.escape(tag)
    ref = re.findall(rf"^ref {t} (\S+)$", log, re.M)
    if len(ref) != 1 or float(ref[0]) != 1:
        raise SearchError(f"{tag}: the unhurried reference run did not pass ({ref})")
    window = re.findall(rf"^window {t} (\S+) (\S+)$", log, re.M)
    bracket = re.findall(rf"^bracket {t} (\S+) (\S+)$", log, re.M)
    result = re.findall(rf"^result {t} (\S+)$", log, re.M)
    if len(window) != 1 or len(bracket) != 1 or len(result) != 1:
        raise SearchError(f"{tag}: search record incomplete (window {len(window)}, bracket {len(bracket)}, result {len(result)})")
    okhi, oklo = (float(v) for v in bracket[0])
    if okhi != 1 or oklo != 0:
        raise SearchError(f"{tag}: window does not bracket (top passes {okhi:g}, bottom passes {oklo:g})")
    lo, hi = (float(v) for v in window[0])
    found = re.findall(rf"^step {t} (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    if len(found) != steps:
        raise SearchError(f"{tag}: {len(found)} halvings, not {steps}: the search is unconverged")
    for k, (n, s, ok, _) in enumerate(found):
        if int(float(n)) != k:
            raise SearchError(f"{tag}: halving {k} is numbered {n}")
        mid = (lo + hi) / 2
        if abs(float(s) - mid) > 2e-5 * abs(mid) + 0.01:
            raise SearchError(f"{tag}: halving {k} tried {s} ps, not the midpoint {mid:.4f} ps")
        if float(ok) == 1:
            hi = mid
        else:
            lo = mid
    if abs(float(result[0]) - hi) > 2e-5 * abs(hi) + 0.01:
        raise SearchError(f"{tag}: result {result[0]} ps is not the last passing value {hi:.4f} ps")
    return hi, hi - lo
