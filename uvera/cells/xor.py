"""Two-input XOR family"""
from uvera.geom.shapes import Cell, Device
from uvera.layout.frame import frame
from uvera.layout.stack import HC, diff_contact, gate, mcon, poly_contact
from uvera.tech import template as T
from uvera.tech.rules import RULES as R

WIDTH = 7 * T.SITE_W

# gate and contact columns, x centres in nm (gates B A A B NX)
C0, G1, C1, G2, C2, G3, C3, G4, C4 = 260, 475, 690, 905, 1120, 1335, 1550, 1765, 1980
C4B, G5, C5 = 2530, 2745, 2960    # P diffusion breaks between C4 and C4B
XN = 2320                 # N-row contact of the output, between g4 and g5

NDIFF_Y0 = 235            # N diffusion starts here, P diffusion ends at PDIFF_Y1
PDIFF_Y1 = 2485
PC_Y = 1160               # poly contact centre
PAD_LI = (1075, 1275)     # li1 of the poly contacts (reaches the y = 1.19 track)
RUN = (1445, 1615)        # li1 run above the poly contacts (b, and out)
RUN_MIN = RUN[1] + R["li.3"]     # P contacts of other nets stay above this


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


def draw(name, a, b, out, wn, wp):
    cell = Cell(name, WIDTH, T.ROW_H)
    cell.devices = schematic(a, b, out, wn, wp)
    cell.pins = {a: "input", b: "input", out: "output"}
    cell.function = {out: f"({a}&!{b}) | (!{a}&{b})"}
    c5 = R["licon.5c"]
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

    # contact b on g1 and g4, a on the g2-g3 bridge, n_x on g5
    ea = R["licon.8a"]
    cell.add("poly", G2 - R["poly.1a"] // 2, PC_Y - HC - ea, G3 + R["poly.1a"] // 2, PC_Y + HC + ea, net=a)
    for x, net in ((G1, b), (C2, a), (G4, b), (G5, "n_x")):
        poly_contact(cell, x, PC_Y, net)
        cell.add("li1", x - HC - R["li.5"], PAD_LI[0], x + HC + R["li.5"], PAD_LI[1], net=net)

    # contact the N row, signal contacts clear of the VGND rail
    rail_gap = T.RAIL_LI_HALF + R["li.3"] + R["li.5"]
    for x in (C0, C2, C5):
        lo, hi = diff_contact(cell, x, ny0 + c5, ny1 - c5, "VGND")
        cell.add("li1", x - HC, 0, x + HC, hi, net="VGND")
    nlo, nhi = diff_contact(cell, C1, max(ny0 + c5, rail_gap), ny1 - c5, "n_x")
    diff_contact(cell, XN, max(ny0 + c5, rail_gap), ny1 - c5, out)

    # contact the P row above the li1 run, clear of the VPWR rail
    top = T.ROW_H - rail_gap
    p_lo = max(py0 + c5, RUN_MIN + R["li.5"])
    for x in (C2, C4):
        lo, hi = diff_contact(cell, x, p_lo, min(py1 - c5, top), "VPWR")
        cell.add("li1", x - HC, lo, x + HC, T.ROW_H, net="VPWR")
    plo, phi = diff_contact(cell, C0, p_lo, min(py1 - c5, top), "n_x")
    for x in (C3, C4B):
        diff_contact(cell, x, p_lo, min(py1 - c5, top), "m")
    diff_contact(cell, C5, p_lo, min(py1 - c5, top), out)

    # join b's two gates on li1 above the poly contacts
    cell.add("li1", G1 - 5, PAD_LI[0], G1 + HC + R["li.5"], RUN[1], net=b)
    cell.add("li1", G1 - 5, RUN[0], G4 + HC + R["li.5"], RUN[1], net=b)
    cell.add("li1", G4 - 5, PAD_LI[0], G4 + HC + R["li.5"], RUN[1], net=b)
    # join out's N and P contacts on li1
    cell.add("li1", XN - HC, nlo, XN + HC, RUN[1], net=out)
    cell.add("li1", XN - HC, RUN[0], C5 + HC, RUN[1], net=out)
    cell.add("li1", C5 - HC, RUN[0], C5 + HC, phi, net=out)
    pin_x, pin_y = T.track_x(6), T.track_y(5)
    cell.add("li1", C5 - HC, pin_y - HC, pin_x + HC, pin_y + HC, net=out)

    # route n_x on met1 from P c0 along the N row to g5
    m1y = max(380 + R["m1.4"] + HC, nlo + HC)
    run = (m1y - HC - R["m1.4"], m1y + HC + R["m1.4"])
    # keep met1 on the P contacts m1.2 clear of the VPWR rail
    pm = min((plo + phi) // 2, T.ROW_H - T.RAIL_M1_HALF - R["m1.2"] - HC - R["m1.5"])
    mcon(cell, C1, m1y, "n_x", m1=(C1 - HC - R["m1.5"], run[0], C1 + HC + R["m1.5"], run[1]))
    mcon(cell, C0, pm, "n_x", m1=(C0 - HC - R["m1.4"], run[0], C0 + HC + R["m1.4"], pm + HC + R["m1.5"]))
    pcy = (PAD_LI[0] + PAD_LI[1]) // 2
    mcon(cell, G5, pcy, "n_x", m1=(G5 - HC - R["m1.4"], run[0], G5 + HC + R["m1.4"], pcy + HC + R["m1.5"]))
    cell.add("met1", C0 - HC - R["m1.4"], run[0], G5 + HC + R["m1.4"], run[1], net="n_x")
    # m on met1: P c3 to P c4'
    mcon(cell, C3, pm, "m", m1=(C3 - HC - R["m1.5"], pm - HC - R["m1.4"], C4B + HC + R["m1.5"], pm + HC + R["m1.4"]))
    mcon(cell, C4B, pm, "m", m1=(C3 - HC - R["m1.5"], pm - HC - R["m1.4"], C4B + HC + R["m1.5"], pm + HC + R["m1.4"]))

    # place pins on li1 track crossings
    for net, x, y in ((a, T.track_x(2), T.track_y(3)), (b, T.track_x(1), T.track_y(4)), (out, pin_x, pin_y)):
        cell.add("li1", x - HC, y - HC, x + HC, y + HC, purpose="pin", net=net)
        cell.label("li1", "label", net, x, y)
    return cell


def xor2_1():
    return draw("uvera_xor2_1", "A", "B", "X", wn=650, wp=1000)


# Use the template's smallest devices to keep the load on the flop's Q low.
def dqcmp_1():
    return draw("uvera_dqcmp_1", "D", "Q", "CHG", wn=T.NFET_W_MIN, wp=T.PFET_W_MIN)


CELLS = {"uvera_xor2_1": xor2_1, "uvera_dqcmp_1": dqcmp_1}
