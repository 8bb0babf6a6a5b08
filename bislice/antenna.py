import klayout.db as db

from . import layers

# Conductors from the top metal down, each joined to the next by the cut between them
STACK = (("Metal5", "Via4"), ("Metal4", "Via3"), ("Metal3", "Via2"), ("Metal2", "Via1"), ("Metal1", "Cont"))

# Trace rounds. A net of a lane crosses at most a few dozen pieces, so a
# trace that still grows after this many rounds is refused, not cut short.
ROUNDS = 200


class AntennaError(ValueError):
    pass


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index(layers.DRAWING[layer]))).merged()


def conductors(canvas):
    """{layer: merged Region} of every conductor and cut that a net runs through.

    Poly under the resistor marker is a resistor body and ends a net, and
    active is split by the gates into its source and drain islands.
    """
    found = {name: region(canvas, name) for pair in STACK for name in pair}
    poly = region(canvas, "GatPoly")
    bodies = region(canvas, "PolyRes")
    found["GatPoly"] = poly - poly.interacting(bodies)
    found["Activ"] = region(canvas, "Activ")
    found["diffusion"] = (found["Activ"] - poly).merged()
    return found


def trace(found, metal, start):
    """{layer: Region} of the net that touches `start` on `metal`."""
    links = []
    for (upper, cut), (lower, _) in zip(STACK, STACK[1:]):
        links += [(upper, cut), (cut, lower)]
    links += [("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "diffusion")]
    net = {name: db.Region() for name in found}
    net[metal] = found[metal].interacting(start)
    if net[metal].is_empty():
        raise AntennaError(f"no {metal} under the pin at {start.bbox()}")
    for _ in range(ROUNDS):
        grown = False
        for first, second in links + [(b, a) for a, b in links]:
            if net[first].is_empty():
                continue
            reached = (found[second].interacting(net[first]) | net[second]).merged()
            if reached.count() > net[second].count():
                net[second] = reached
                grown = True
        if not grown:
            return net
    raise AntennaError(f"the net under the pin at {start.bbox()} still grows after {ROUNDS} rounds")


def areas(canvas, metal, shape, found=None):
    """(gate area, diffusion area) in um2 of the net under a pin shape."""
    found = found or conductors(canvas)
    net = trace(found, metal, db.Region(shape))
    scale = canvas.layout.dbu ** 2
    gate = (net["GatPoly"] & found["Activ"]).area() * scale
    diffusion = net["diffusion"].area() * scale
    return round(gate, 6), round(diffusion, 6)
