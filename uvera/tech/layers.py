"""Kit layer table"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    drawing: tuple          # (layer, datatype) of the drawing purpose
    pin: tuple = None
    label: tuple = None
    magic: str = None       # the Magic type a lone shape of this layer becomes


LAYERS = {
    l.name: l for l in (
        Layer("nwell", (64, 20), pin=(64, 16), label=(64, 5), magic="nwell"),
        Layer("pwell", (64, 44), label=(64, 59), magic="pwell"),
        Layer("diff", (65, 20), magic="ndiff"),
        Layer("tap", (65, 44), magic="psubdiff"),
        Layer("poly", (66, 20), pin=(66, 16), label=(66, 5), magic="poly"),
        Layer("licon1", (66, 44), magic="ndc"),
        Layer("li1", (67, 20), pin=(67, 16), label=(67, 5), magic="locali"),
        Layer("mcon", (67, 44), magic="viali"),
        Layer("met1", (68, 20), pin=(68, 16), label=(68, 5), magic="metal1"),
        Layer("via", (68, 44), magic="via1"),
        Layer("met2", (69, 20), pin=(69, 16), label=(69, 5), magic="metal2"),
        Layer("nsdm", (93, 44)),
        Layer("psdm", (94, 20)),
        Layer("hvtp", (78, 44)),
        Layer("npc", (95, 20)),
        Layer("areaid.sc", (81, 4)),
        Layer("boundary", (236, 0)),
    )
}

# Magic writes these back shape for shape. It regenerates implants and markers
# itself, so the .mag round trip compares only these.
DRAWN = ("nwell", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")


def gds_pair(name, purpose="drawing"):
    layer = LAYERS[name]
    pair = getattr(layer, purpose)
    if pair is None:
        raise KeyError(f"layer {name} has no {purpose} purpose")
    return pair
