"""Cell frames"""
from uvera.geom.shapes import GeometryError
from uvera.tech import template as T

# middle rail of a double-height cell
MID_Y = T.DBL_H // 2


def _outline(cell):
    cell.add("boundary", 0, 0, cell.width, cell.height)
    cell.add("areaid.sc", 0, 0, cell.width, cell.height)


# li1 kept at each end of a rail whose middle is left to the cell's own wiring
RAIL_STUB = 430


def _rail(cell, y, net, li1=True):
    W = cell.width
    cell.add("met1", 0, y - T.RAIL_M1_HALF, W, y + T.RAIL_M1_HALF, net=net)
    cell.add("met1", 0, y - T.RAIL_M1_HALF, W, y + T.RAIL_M1_HALF, purpose="pin", net=net)
    spans = [(0, W)] if li1 else [(0, RAIL_STUB), (W - RAIL_STUB, W)]
    for x0, x1 in spans:
        cell.add("li1", x0, y - T.RAIL_LI_HALF, x1, y + T.RAIL_LI_HALF, net=net)
        x = T.MCON_X0
        while x + T.MCON <= W:
            if x >= x0 and x + T.MCON <= x1:
                cell.add("mcon", x, y - T.MCON // 2, x + T.MCON, y + T.MCON // 2, net=net)
            x += T.MCON_PITCH
    cell.label("met1", "label", net, T.track_x(0), y)


def _expect(cell, site, height):
    if cell.site != site or cell.height != height:
        raise GeometryError(f"cell {cell.name} ({cell.site}, {cell.height} nm high) is not "
                            f"on {site}, {height} nm high")


def frame(cell, npc_bands=()):
    _expect(cell, T.SITE, T.ROW_H)
    W, H = cell.width, cell.height

    # draw outline and rails
    _outline(cell)
    for y, net in ((0, "VGND"), (H, "VPWR")):
        _rail(cell, y, net)

    # draw wells and implants
    cell.add("nwell", -T.NWELL_EXT, T.NWELL_Y0, W + T.NWELL_EXT, T.NWELL_Y1, net="VPB")
    cell.label("nwell", "label", "VPB", T.track_x(0), H)
    cell.label("pwell", "label", "VNB", T.track_x(0), 0)
    cell.add("nsdm", 0, T.NSDM_Y[0], W, T.NSDM_Y[1])
    cell.add("psdm", 0, T.PSDM_Y[0], W, T.PSDM_Y[1])
    cell.add("hvtp", 0, T.HVTP_Y[0], W, T.HVTP_Y[1])

    # cover the poly contacts with npc
    for y0, y1 in npc_bands:
        cell.add("npc", 0, y0, W, y1)
    return cell


def mirrored(band):
    """A lower-half band and its mirror about the middle rail, as one band where they meet."""
    y0, y1 = band
    if not y0 < min(y1, MID_Y):
        raise GeometryError(f"band {band} does not start in the lower half")
    top = (T.DBL_H - y1, T.DBL_H - y0)
    if top[0] <= y1:
        return [(y0, top[1])]
    return [band, top]


def frame_dbl(cell, npc_bands=(), middle_li1=True):
    _expect(cell, T.DBL_SITE, T.DBL_H)
    W, H = cell.width, cell.height

    # draw outline and rails; without middle_li1 the VPWR rail keeps li1 only at its ends
    _outline(cell)
    for y, net, li1 in ((0, "VGND", True), (MID_Y, "VPWR", middle_li1), (H, "VGND", True)):
        _rail(cell, y, net, li1)

    # draw wells and implants of the lower half and their mirrors
    for y0, y1 in mirrored((T.NWELL_Y0, T.NWELL_Y1)):
        cell.add("nwell", -T.NWELL_EXT, y0, W + T.NWELL_EXT, y1, net="VPB")
    cell.label("nwell", "label", "VPB", T.track_x(0), MID_Y)
    cell.label("pwell", "label", "VNB", T.track_x(0), 0)
    cell.label("pwell", "label", "VNB", T.track_x(0), H)
    for layer, band in (("nsdm", T.NSDM_Y), ("psdm", T.PSDM_Y), ("hvtp", T.HVTP_Y)):
        for y0, y1 in mirrored(band):
            cell.add(layer, 0, y0, W, y1)

    # cover the poly contacts with npc
    for y0, y1 in npc_bands:
        cell.add("npc", 0, y0, W, y1)
    return cell
