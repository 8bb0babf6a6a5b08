from ..circuits import FILL
from ..frame import Frame

# Two width grids. At one grid the tap strip's pSD of a lone slice falls
# under the kit's minimum pSD area (rule pSD.k).
WIDTH = 0.96


def build(template):
    frame = Frame(template, FILL.name, WIDTH, FILL.ports)
    return frame.draw()
