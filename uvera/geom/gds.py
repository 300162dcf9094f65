"""GDSII stream writer"""
import struct

from uvera.tech.layers import gds_pair

# Dates are fixed so a rebuilt GDS is byte for byte the same.
FIXED_DATE = (2000, 1, 1, 0, 0, 0)


def _real8(value):
    """IBM excess-64 base-16 8-byte real."""
    if value == 0:
        return b"\x00" * 8
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exp = 64
    while value >= 1:
        value /= 16
        exp += 1
    while value < 1 / 16:
        value *= 16
        exp -= 1
    mant = int(round(value * (1 << 56)))
    if mant >= 1 << 56:
        mant >>= 4
        exp += 1
    return struct.pack(">B", sign | exp) + mant.to_bytes(7, "big")


def _rec(rtype, dtype, payload=b""):
    if len(payload) % 2:
        payload += b"\x00"
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def _int2(*v):
    return struct.pack(f">{len(v)}h", *v)


def _int4(*v):
    return struct.pack(f">{len(v)}i", *v)


def _str(s):
    return s.encode("ascii")


def cell_bytes(cell, libname="uvera"):
    cell.check()

    # write header, units (1 nm database, 1 um user) and cell start
    out = [
        _rec(0x00, 0x02, _int2(600)),
        _rec(0x01, 0x02, _int2(*FIXED_DATE, *FIXED_DATE)),
        _rec(0x02, 0x06, _str(libname)),
        _rec(0x03, 0x05, _real8(1e-3) + _real8(1e-9)),
        _rec(0x05, 0x02, _int2(*FIXED_DATE, *FIXED_DATE)),
        _rec(0x06, 0x06, _str(cell.name)),
    ]

    # write boundaries
    for r in cell.rects:
        layer, dtype = gds_pair(r.layer, r.purpose)
        pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
        out += [
            _rec(0x08, 0x00),
            _rec(0x0D, 0x02, _int2(layer)),
            _rec(0x0E, 0x02, _int2(dtype)),
            _rec(0x10, 0x03, _int4(*[c for p in pts for c in p])),
            _rec(0x11, 0x00),
        ]

    # write texts
    for lb in cell.labels:
        layer, ttype = gds_pair(lb.layer, lb.purpose)
        out += [
            _rec(0x0C, 0x00),
            _rec(0x0D, 0x02, _int2(layer)),
            _rec(0x16, 0x02, _int2(ttype)),
            _rec(0x10, 0x03, _int4(lb.x, lb.y)),
            _rec(0x19, 0x06, _str(lb.text)),
            _rec(0x11, 0x00),
        ]

    # close cell and library
    out += [_rec(0x07, 0x00), _rec(0x04, 0x00)]
    return b"".join(out)


def write(cell, path):
    data = cell_bytes(cell)
    with open(path, "wb") as f:
        f.write(data)
    return path
