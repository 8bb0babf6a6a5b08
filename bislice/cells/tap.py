from ..circuits import TAP
from ..frame import Frame

# Four width grids. The Metal4 straps that join the rails of the three rows
# run half a stack pitch right of the first two rail via stacks, so the
# second strap ends at 1.825 um. At three grids it ran past the right edge
# onto the neighbour's VDD stack and shorted the supplies.
WIDTH = 1.92


def build(template):
    frame = Frame(template, TAP.name, WIDTH, TAP.ports, rows=template["rows_per_lane"])
    return frame.draw()
