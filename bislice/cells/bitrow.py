import klayout.db as db

from .. import layers
from ..build import generator
from ..circuits import BITROW
from ..canvas import Canvas

# The slices of one bit, left to right, as a data lane's row holds them
SLICES = ("bislice_cmos2cml_1", "bislice_cmlbuf_1", "bislice_cmlbuf_1", "bislice_cmlbuf_1",
          "bislice_cml2cmos_1")

# The slices' signal labels are dropped, since every slice labels its own
# INP or OUTP and LVS would join all labels of one name in the row. Their
# rail, pad and VBN labels stay, as those nets are the row's own.
def signal_layers(template):
    metal = layers.DRAWING[template["signal_tracks.layer"]][0]
    return ((metal, 2), (metal, 25))


def slice_width(canvas):
    boundary = canvas.cell.shapes(canvas.index(layers.DRAWING["prBoundary"]))
    return round(db.Region(boundary).bbox().width() * canvas.layout.dbu, 6)


def copy_shapes(source, target, x, skipped):
    shift = db.Trans(db.Vector(int(round(x / target.layout.dbu)), 0))
    for index in source.layout.layer_indexes():
        info = source.layout.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        destination = target.index((info.layer, info.datatype))
        for shape in source.cell.shapes(index).each():
            target.cell.shapes(destination).insert(shape, shift)


def build(template):
    drawn = {name: generator(name)(template) for name in set(SLICES)}
    widths = [slice_width(drawn[name]) for name in SLICES]
    width = round(sum(widths), 6)
    canvas = Canvas(BITROW.name)
    canvas.box("prBoundary", 0, 0, width, template.height)

    skipped = {*signal_layers(template), layers.DRAWING["prBoundary"]}
    x = 0.0
    for name, step in zip(SLICES, widths):
        copy_shapes(drawn[name], canvas, x, skipped)
        x = round(x + step, 6)

    # A and Y on the end slices' stubs
    t = template
    half = t["signal_tracks.width"] / 2
    length = t["signal_tracks.stub_length"]
    metal = t["signal_tracks.layer"]
    canvas.pin(metal, "A", 0, t.signal_y("A") - half, length, t.signal_y("A") + half)
    canvas.pin(metal, "Y", width - length, t.signal_y("Y") - half, width, t.signal_y("Y") + half)
    return canvas
