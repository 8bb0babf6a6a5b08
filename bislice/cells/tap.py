from ..circuits import TAP
from ..frame import Frame

# Three width grids, the narrowest that holds two rail via stacks, one for
# each of the Metal4 straps that join the rails of the three rows
WIDTH = 1.44


def build(template):
    frame = Frame(template, TAP.name, WIDTH, TAP.ports, rows=template["rows_per_lane"])
    return frame.draw()
