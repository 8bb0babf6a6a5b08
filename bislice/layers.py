# GDS numbers of the kit layers that the generators draw
DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

PIN = {name: (DRAWING[name][0], 2) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
TEXT = {name: (DRAWING[name][0], 25) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def metal_above(metal):
    return METALS[METALS.index(metal) + 1]


def by_number():
    table = {number: name for name, number in DRAWING.items()}
    table.update({number: name + ".pin" for name, number in PIN.items()})
    table.update({number: name + ".text" for name, number in TEXT.items()})
    return table
