"""Two-input XOR family"""
from uvera.geom.shapes import Cell, Device
from uvera.layout.frame import frame
from uvera.layout.stack import C, HC, diff_contact, gate, poly_contact
from uvera.tech import template as T
from uvera.tech.rules import RULES as R

WIDTH = 7 * T.SITE_W

# gate and contact columns, x centres in nm (gates B A A B NX)
# g2 onwards sit 25 nm past the contact pitch so that b's pad on g1 keeps poly.2 to g2.
C0, G1, C1, G2, C2, G3, C3, G4, C4 = 260, 475, 690, 930, 1145, 1360, 1575, 1790, 2005
C4B, G5, C5 = 2530, 2745, 2960    # P diffusion breaks between C4 and C4B
XN = 2530                 # N-row contact of the output, under C4B
PB = 510                  # poly contact of b on g1, right of the gate
PX = 2270                 # poly contact of n_x, strapped to g5
EDGE = R["li.3"] // 2     # li1 inset from the sides, so abutting cells keep li.3

NDIFF_Y0 = 235            # N diffusion starts here, P diffusion ends at PDIFF_Y1
PDIFF_Y1 = 2485
PC_Y = 1160               # poly contact centre
PAD_LI = (1075, 1275)     # li1 of the poly contacts (reaches the y = 1.19 track)
RUN = (1445, 1615)        # li1 run above the poly contacts (b, and out)
LOW = NDIFF_Y0 + R["licon.5c"]               # N-row contacts, one licon from here
NX_RUN = (LOW + C + R["li.3"], LOW + 2 * C + R["li.3"])   # n_x's li1 run above them
HIGH = PDIFF_Y1 - R["licon.5c"] - C          # VPWR contact at c4, one licon from here
M_RUN = (HIGH - R["li.3"] - C, HIGH - R["li.3"])          # m's li1 run under it


# NOR2 into AOI21, out = !(a & b | n_x) = a ^ b
def schematic(a, b, out, wn, wp):
    n, p = "nfet", "pfet"
    return [
        Device("M1", n, "n_x", a, "VGND", wn),
        Device("M2", n, "n_x", b, "VGND", wn),
        Device("M3", p, "p1", a, "VPWR", wp),
        Device("M4", p, "n_x", b, "p1", wp),
        Device("M5", n, "s1", a, "VGND", wn),
        Device("M6", n, out, b, "s1", wn),
        Device("M7", n, out, "n_x", "VGND", wn),
        Device("M8", p, "m", a, "VPWR", wp),
        Device("M9", p, "m", b, "VPWR", wp),
        Device("M10", p, out, "n_x", "m", wp),
    ]


def low_contact(cell, x, net):
    """One N-row licon at LOW with li1 over it, the li.5 enclosure in x."""
    cell.add("licon1", x - HC, LOW, x + HC, LOW + C, net=net)
    return cell.add("li1", x - HC - R["li.5"], LOW, x + HC + R["li.5"], LOW + C, net=net)


def draw(name, a, b, out, wn, wp):
    cell = Cell(name, WIDTH, T.ROW_H)
    cell.devices = schematic(a, b, out, wn, wp)
    cell.pins = {a: "input", b: "input", out: "output"}
    cell.function = {out: f"({a}&!{b}) | (!{a}&{b})"}
    c5 = R["licon.5c"]
    rail_gap = T.RAIL_LI_HALF + R["li.3"] + R["li.5"]
    ny0, ny1 = NDIFF_Y0, NDIFF_Y0 + wn
    py0, py1 = PDIFF_Y1 - wp, PDIFF_Y1
    frame(cell, npc_bands=[(PC_Y - HC - R["licon.15"], PC_Y + HC + R["licon.15"])])

    # draw diffusion, N in one strip and P in two
    end = HC + R["licon.5a"]
    cell.add("diff", C0 - end, ny0, C5 + end, ny1)
    cell.add("diff", C0 - end, py0, C4 + end, py1)
    cell.add("diff", C4B - end, py0, C5 + end, py1)

    # draw gates
    gy0, gy1 = ny0 - R["poly.8"], py1 + R["poly.8"]
    for x, net in ((G1, b), (G2, a), (G3, a), (G4, b), (G5, "n_x")):
        gate(cell, x, gy0, gy1, net)

    # bridge g2 and g3 for a, strap n_x's contact to g5
    ea = R["licon.8a"]
    cell.add("poly", G2 - R["poly.1a"] // 2, PC_Y - HC - ea, G3 + R["poly.1a"] // 2, PC_Y + HC + ea, net=a)
    cell.add("poly", PX, PC_Y - HC, G5 + R["poly.1a"] // 2, PC_Y + HC, net="n_x")

    # contact the gates
    for x, net in ((C2, a), (G4, b)):
        poly_contact(cell, x, PC_Y, net)
        cell.add("li1", x - HC - R["li.5"], PAD_LI[0], x + HC + R["li.5"], PAD_LI[1], net=net)
    pad = (PC_Y - HC - R["li.5"], PC_Y + HC + R["li.5"])
    for x, net in ((PB, b), (PX, "n_x")):
        poly_contact(cell, x, PC_Y, net, li_x=(x - HC, x + HC))

    # contact the N row low, one licon each
    for x in (C0, C2):
        li = low_contact(cell, x, "VGND")
        cell.add("li1", li.x0, 0, li.x1, li.y1, net="VGND")
    cell.add("licon1", C5 - HC, LOW, C5 + HC, LOW + C, net="VGND")
    cell.add("li1", C5 - HC, 0, C5 + HC, LOW + C + R["li.5"], net="VGND")
    xn = low_contact(cell, XN, out)

    # contact the P row above the li1 run, clear of the VPWR rail
    top = T.ROW_H - rail_gap
    p_lo = max(py0 + c5, RUN[1] + R["li.3"] + R["li.5"])
    lo, _ = diff_contact(cell, C2, p_lo, py1 - R["licon.5a"], "VPWR")
    cell.add("li1", C2 - HC, lo, C2 + HC, T.ROW_H, net="VPWR")
    _, nx_top = diff_contact(cell, C0, p_lo, min(py1 - c5, top), "n_x")
    for x in (C3, C4B):
        _, hi = diff_contact(cell, x, p_lo, min(py1 - c5, top), "m")
        cell.add("li1", x - HC, M_RUN[0], x + HC, hi, net="m")
    _, out_top = diff_contact(cell, C5, p_lo, min(py1 - c5, top), out)

    # keep c4's VPWR contact high, so m passes under it
    cell.add("licon1", C4 - HC, HIGH, C4 + HC, HIGH + C, net="VPWR")
    cell.add("li1", C4 - HC - R["li.5"], HIGH, C4 + HC + R["li.5"], T.ROW_H, net="VPWR")

    # run m on li1 from c3 to c4'
    cell.add("li1", C3 - HC, M_RUN[0], C4B + HC, M_RUN[1], net="m")

    # run n_x from P c0 down the cell's side and along the N row to its poly contact
    lo, _ = diff_contact(cell, C1, max(ny0 + c5, rail_gap), ny1 - c5, "n_x")
    cell.add("li1", C1 - HC, lo, C1 + HC, NX_RUN[1], net="n_x")
    cell.add("li1", EDGE, NX_RUN[0], EDGE + C, nx_top, net="n_x")
    cell.add("li1", EDGE, NX_RUN[0], PX + HC, NX_RUN[1], net="n_x")
    cell.add("li1", PX - HC, NX_RUN[0], PX + HC, pad[1], net="n_x")

    # join b's two gates on li1 above the poly contacts
    cell.add("li1", PB - HC, pad[0], PB + HC, RUN[1], net=b)
    cell.add("li1", PB - HC, RUN[0], G4 + HC + R["li.5"], RUN[1], net=b)
    cell.add("li1", G4 - HC - R["li.5"], PAD_LI[0], G4 + HC + R["li.5"], RUN[1], net=b)

    # join out's N and P contacts on li1, right of n_x's poly contact
    ox = PX + HC + R["li.3"]
    cell.add("li1", ox, xn.y0, xn.x1, RUN[1], net=out)
    cell.add("li1", ox, RUN[0], C5 + HC, RUN[1], net=out)
    cell.add("li1", C5 - HC, RUN[0], C5 + HC, out_top, net=out)
    pin_x, pin_y = T.track_x(6), T.track_y(5)
    cell.add("li1", C5 - HC, pin_y - HC, pin_x + HC, pin_y + HC, net=out)

    # place pins on li1 track crossings
    for net, x, y in ((a, T.track_x(2), T.track_y(3)), (b, T.track_x(1), T.track_y(4)), (out, pin_x, pin_y)):
        cell.add("li1", x - HC, y - HC, x + HC, y + HC, purpose="pin", net=net)
        cell.label("li1", "label", net, x, y)
    return cell


def xor2_1():
    return draw("uvera_xor2_1", "A", "B", "X", wn=650, wp=1000)


# Use the template's smallest devices to keep the load on the flop's Q low, and give Q
# the a role: the short poly bridge, the supply end of each stack and the least li1.
def dqcmp_1():
    return draw("uvera_dqcmp_1", "Q", "D", "CHG", wn=T.NFET_W_MIN, wp=T.PFET_W_MIN)


CELLS = {"uvera_xor2_1": xor2_1, "uvera_dqcmp_1": dqcmp_1}
