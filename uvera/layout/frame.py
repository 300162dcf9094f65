"""Boundary, rails, wells, implants and areaid of a single-height row cell."""
from uvera.tech import template as T


def frame(cell, npc_bands=()):
    W, H = cell.width, cell.height
    cell.add("boundary", 0, 0, W, H)
    cell.add("areaid.sc", 0, 0, W, H)
    for y, net in ((0, "VGND"), (H, "VPWR")):
        cell.add("met1", 0, y - T.RAIL_M1_HALF, W, y + T.RAIL_M1_HALF, net=net)
        cell.add("met1", 0, y - T.RAIL_M1_HALF, W, y + T.RAIL_M1_HALF, purpose="pin", net=net)
        cell.add("li1", 0, y - T.RAIL_LI_HALF, W, y + T.RAIL_LI_HALF, net=net)
        x = T.MCON_X0
        while x + T.MCON <= W:
            cell.add("mcon", x, y - T.MCON // 2, x + T.MCON, y + T.MCON // 2, net=net)
            x += T.MCON_PITCH
        cell.label("met1", "label", net, T.track_x(0), y)
    cell.add("nwell", -T.NWELL_EXT, T.NWELL_Y0, W + T.NWELL_EXT, T.NWELL_Y1, net="VPB")
    cell.label("nwell", "label", "VPB", T.track_x(0), H)
    cell.label("pwell", "label", "VNB", T.track_x(0), 0)
    cell.add("nsdm", 0, T.NSDM_Y[0], W, T.NSDM_Y[1])
    cell.add("psdm", 0, T.PSDM_Y[0], W, T.PSDM_Y[1])
    cell.add("hvtp", 0, T.HVTP_Y[0], W, T.HVTP_Y[1])
    for y0, y1 in npc_bands:
        cell.add("npc", 0, y0, W, y1)
    return cell
