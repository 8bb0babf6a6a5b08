from ..circuits import LANE3, LANE_BITS
from ..tiler import tile_lane

HEAD = ("bislice_bias", "bislice_tap")
ROW = ("bislice_cmos2cml_1", "bislice_cmlbuf_1", "bislice_cmlbuf_1", "bislice_cmlbuf_1", "bislice_cml2cmos_1")


def build(template):
    inputs = [f"D[{index}]" for index in range(LANE_BITS)]
    outputs = [f"Q[{index}]" for index in range(LANE_BITS)]
    return tile_lane(template, LANE3.name, HEAD, ROW, inputs, outputs)
