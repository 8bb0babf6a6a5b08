import pytest

from bislice import layers
from bislice.canvas import Canvas, Placed


def boxes(canvas, layer="Metal2"):
    index = canvas.index(layers.DRAWING[layer])
    return sorted((box.left, box.right) for box in (shape.bbox() for shape in canvas.cell.shapes(index).each()))


def test_a_placed_wire_lands_at_the_origin_plus_its_local_x():
    canvas = Canvas("placed")
    Placed(canvas, 8.16).wire("Metal2", 0.3, 1.0, 1.3, 1.0, width=0.2)
    assert boxes(canvas) == [(8360, 9560)]


def test_a_mirrored_wire_runs_leftwards_from_the_origin():
    canvas = Canvas("mirrored")
    Placed(canvas, 8.16, mirrored=True).wire("Metal2", 0.3, 1.0, 1.3, 1.0, width=0.2)
    assert boxes(canvas) == [(6760, 7960)]


def test_a_device_is_not_placed_in_mirrored_x():
    with pytest.raises(ValueError, match="mirrored"):
        Placed(Canvas("refused"), 1.0, mirrored=True).place(None, 0.0, 0.0)
