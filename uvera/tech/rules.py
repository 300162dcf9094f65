"""Kit design rules, nm"""
RULES = {
    "poly.1a": 150,    # poly width
    "poly.2": 210,     # poly spacing
    "poly.4": 75,      # poly spacing to diffusion
    "poly.7": 250,     # diffusion overhang of a gate
    "poly.8": 130,     # poly overhang of a gate
    "difftap.1": 150,  # diffusion width
    "difftap.3": 270,  # diffusion spacing
    "licon.1": 170,    # contact size
    "licon.2": 170,    # contact spacing
    "licon.5a": 40,    # diffusion enclosure of a contact
    "licon.5c": 60,    # the same, in one direction
    "licon.8": 50,     # poly enclosure of a poly contact
    "licon.8a": 80,    # the same, in one direction
    "licon.11": 55,    # diffusion contact to gate
    "licon.14": 190,   # poly contact to diffusion
    "licon.15": 100,   # npc enclosure of a poly contact
    "li.1": 170,       # li1 width
    "li.3": 170,       # li1 spacing
    "li.5": 80,        # li1 enclosure of licon in one direction
    "ct.1": 170,       # mcon size
    "ct.2": 190,       # mcon spacing
    "m1.1": 140,       # met1 width
    "m1.2": 140,       # met1 spacing
    "m1.4": 30,        # met1 enclosure of mcon
    "m1.5": 60,        # the same, in one direction
}
