"""Rects, labels, devices and cells"""
from dataclasses import dataclass, field

from uvera.tech import template as T
from uvera.tech.layers import LAYERS

# integer nm on the kit's 5 nm grid
GRID = 5
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SITE_HEIGHTS = {T.SITE: T.ROW_H, T.DBL_SITE: T.DBL_H}
SEQUENTIAL_KEYS = ("clock", "data", "state")


class GeometryError(ValueError):
    pass


def on_grid(*values):
    for v in values:
        if not isinstance(v, int) or isinstance(v, bool):
            raise GeometryError(f"coordinate {v!r} is not an integer nm")
        if v % GRID:
            raise GeometryError(f"coordinate {v} nm is off the {GRID} nm grid")


def nm(um):
    """Micrometres to nm, refusing values off the 5 nm grid."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-6:
        raise GeometryError(f"{um} um is not a whole nm")
    on_grid(v)
    return v


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    purpose: str = "drawing"
    net: str = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise GeometryError(f"unknown layer {self.layer!r}")
        on_grid(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"empty or inverted rect {self}")

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def overlaps(self, o):
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def touches(self, o):
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1


@dataclass(frozen=True)
class Label:
    layer: str
    purpose: str          # "label" or "pin" purpose pair of the layer is used
    text: str
    x: int
    y: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise GeometryError(f"unknown layer {self.layer!r}")
        on_grid(self.x, self.y)
        if not self.text or any(c.isspace() for c in self.text):
            raise GeometryError(f"bad label text {self.text!r}")


@dataclass
class Device:
    """One schematic transistor: name M<k>, kind 'nfet' or 'pfet'."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: int            # nm
    l: int = 150

    @property
    def bulk(self):
        return "VNB" if self.kind == "nfet" else "VPB"

    @property
    def model(self):
        if self.kind == "pfet":
            return "sky130_fd_pr__pfet_01v8_hvt"
        # Magic extracts an nfet under 0.42 um inside areaid.sc as the special nfet
        return "sky130_fd_pr__special_nfet_01v8" if self.w < 420 else "sky130_fd_pr__nfet_01v8"


@dataclass
class Cell:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)     # pin name -> direction (input/output/inout)
    function: dict = field(default_factory=dict)  # output pin -> boolean expression (Liberty syntax)
    site: str = "unithd"
    # A flop names its pins and state, e.g. {"clock": "CLK", "data": "D", "state": "IQ"},
    # and the state takes the data on the rising clock edge.
    sequential: dict = None

    @property
    def symmetry(self):
        """LEF and Magic symmetry: a double-height cell may only flip about its y axis."""
        return "Y" if self.site == T.DBL_SITE else "X Y"

    def add(self, layer, x0, y0, x1, y1, purpose="drawing", net=None):
        r = Rect(layer, x0, y0, x1, y1, purpose, net)
        self.rects.append(r)
        return r

    def label(self, layer, purpose, text, x, y):
        self.labels.append(Label(layer, purpose, text, x, y))

    def port_order(self):
        """The kit's port order, for every view: inputs, supplies, outputs (each sorted)."""
        ins = sorted(p for p, d in self.pins.items() if d != "output")
        outs = sorted(p for p, d in self.pins.items() if d == "output")
        return ins + list(SUPPLIES) + outs

    def check(self):
        """Refuses a cell that cannot be written: empty, unnamed, off-grid or off its site."""
        if not self.name or not self.name.replace("_", "").isalnum():
            raise GeometryError(f"bad cell name {self.name!r}")
        on_grid(self.width, self.height)
        if self.width <= 0 or self.height <= 0:
            raise GeometryError(f"cell {self.name} has no area")
        if not self.rects:
            raise GeometryError(f"cell {self.name} has no shapes")

        # check the site
        if self.site not in SITE_HEIGHTS:
            raise GeometryError(f"cell {self.name}: unknown site {self.site!r}")
        if self.height != SITE_HEIGHTS[self.site]:
            raise GeometryError(f"cell {self.name} is {self.height} nm high, site {self.site} "
                                f"needs {SITE_HEIGHTS[self.site]}")
        if self.width % T.SITE_W:
            raise GeometryError(f"cell {self.name} is {self.width} nm wide, not a whole "
                                f"number of {T.SITE_W} nm sites")

        if self.sequential is not None:
            self.check_sequential()
        return self

    def check_sequential(self):
        """Refuses a flop whose clock or data is not an input pin, or whose state
        name is taken."""
        seq = self.sequential
        if not isinstance(seq, dict) or sorted(seq) != sorted(SEQUENTIAL_KEYS):
            raise GeometryError(f"cell {self.name}: sequential must be a dict with the keys "
                                f"{', '.join(SEQUENTIAL_KEYS)}, not {seq!r}")
        for role in ("clock", "data"):
            pin = seq[role]
            if self.pins.get(pin) != "input":
                raise GeometryError(f"cell {self.name}: sequential {role} {pin!r} is not an "
                                    f"input pin (pins: {', '.join(sorted(self.pins))})")
        if seq["clock"] == seq["data"]:
            raise GeometryError(f"cell {self.name}: clock and data are both {seq['clock']}")
        state = seq["state"]
        if not isinstance(state, str) or not state.isidentifier() or state in self.pins or state in SUPPLIES:
            raise GeometryError(f"cell {self.name}: bad state name {state!r}")
        if not any(d == "output" for d in self.pins.values()):
            raise GeometryError(f"cell {self.name}: a flop without an output pin")
        return self
