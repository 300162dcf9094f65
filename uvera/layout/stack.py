"""Gates and contacts"""
from uvera.tech.rules import RULES as R

C = R["licon.1"]          # contact size
HC = C // 2


def gate(cell, x, y0, y1, net=None):
    """A vertical poly gate centred on x, from y0 to y1."""
    h = R["poly.1a"] // 2
    return cell.add("poly", x - h, y0, x + h, y1, net=net)


def licons(y0, y1):
    """Contact rows that fit in [y0, y1] at the contact pitch, centred."""
    pitch = C + R["licon.2"]
    n = max(1, (y1 - y0 + R["licon.2"]) // pitch)
    span = n * C + (n - 1) * R["licon.2"]
    start = y0 + ((y1 - y0 - span) // 2) // 5 * 5
    return [start + i * pitch for i in range(n)]


def diff_contact(cell, x, y0, y1, net):
    """Contacts at x over diffusion between y0 and y1 (licon edges), li1 over them
    with the li.5 enclosure in y."""
    ys = licons(y0, y1)
    for y in ys:
        cell.add("licon1", x - HC, y, x + HC, y + C, net=net)
    lo, hi = ys[0] - R["li.5"], ys[-1] + C + R["li.5"]
    cell.add("li1", x - HC, lo, x + HC, hi, net=net)
    return lo, hi


def poly_contact(cell, x, y, net, li_x=(None, None)):
    """A poly contact centred on (x, y): poly pad with licon.8a in y, li1 pad
    with li.5 in x (li_x widens it)."""
    cell.add("licon1", x - HC, y - HC, x + HC, y + HC, net=net)
    e, ea = R["licon.8"], R["licon.8a"]
    cell.add("poly", x - HC - e, y - HC - ea, x + HC + e, y + HC + ea, net=net)
    lx0 = li_x[0] if li_x[0] is not None else x - HC - R["li.5"]
    lx1 = li_x[1] if li_x[1] is not None else x + HC + R["li.5"]
    cell.add("li1", lx0, y - HC, lx1, y + HC, net=net)
