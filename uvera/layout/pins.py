"""Pin access check"""
from uvera.tech import template as T
from uvera.tech.rules import RULES as R

HC = R["ct.1"] // 2
# met1 landing of a router's mcon on the crossing: m1.5 enclosure round it
LAND = HC + R["m1.5"]


def _on_track(x, y):
    return (x - T.TRACK_X0) % T.TRACK_XP == 0 and (y - T.TRACK_Y0) % T.TRACK_YP == 0


def pin_faults(cell):
    """Problems with the cell's signal pins, empty when a router can reach each from met1."""
    faults = []
    for pin in sorted(cell.pins):
        shapes = [r for r in cell.rects if r.layer == "li1" and r.purpose == "pin" and r.net == pin]
        labels = [lb for lb in cell.labels if lb.layer == "li1" and lb.text == pin]
        if not shapes:
            faults.append(f"{pin}: no li1 pin shape")
            continue
        if not labels:
            faults.append(f"{pin}: no li1 label")
        for s in shapes:
            x, y = (s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2
            if (s.x1 - s.x0) % 2 or (s.y1 - s.y0) % 2 or not _on_track(x, y):
                faults.append(f"{pin}: pin shape centre ({x}, {y}) nm is not a li1 track crossing")
                continue
            if not any(lb.x == x and lb.y == y for lb in labels):
                faults.append(f"{pin}: no label at ({x}, {y})")
            li = [r for r in cell.rects if r.layer == "li1" and r.purpose == "drawing" and r.net == pin]
            if not any(r.x0 <= x - HC and r.x1 >= x + HC and r.y0 <= y - HC and r.y1 >= y + HC for r in li):
                faults.append(f"{pin}: li1 does not hold an mcon at ({x}, {y})")
            gap = R["m1.2"]
            for r in cell.rects:
                if r.layer == "met1" and r.net != pin and \
                        r.x0 < x + LAND + gap and r.x1 > x - LAND - gap and \
                        r.y0 < y + LAND + gap and r.y1 > y - LAND - gap:
                    faults.append(f"{pin}: met1 of {r.net} blocks the landing at ({x}, {y})")
                    break
        if any(not (0 <= s.x0 and s.x1 <= cell.width and 0 <= s.y0 and s.y1 <= cell.height) for s in shapes):
            faults.append(f"{pin}: pin shape outside the cell")
    return faults
