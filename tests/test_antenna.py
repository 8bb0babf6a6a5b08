import klayout.db as db
import pytest

from bislice import antenna, rules
from bislice.canvas import Canvas


def transistor_and_pin(canvas, gate_width=2.0, length=0.13):
    """One device: active 2 um high, a gate across it, its gate contacted from a Metal2 pin and its drain from Metal1."""
    canvas.box("Activ", 0, 0, 1.0, gate_width)
    canvas.box("GatPoly", 0.4, -0.18, 0.4 + length, 2.6)
    canvas.box("GatPoly", 0.2, 2.3, 0.8, 2.6)
    canvas.contact(0.5, 2.45)
    canvas.via("Metal1", 0.5, 2.45)
    canvas.box("Metal2", 0.3, 2.3, 2.0, 2.6)
    canvas.contact(0.8, 1.0, on="Activ")
    canvas.box("Metal1", 0.7, 0.9, 0.9, 1.8)


def pin_shape(x0, y0, x1, y1):
    return db.Polygon(db.Box(int(x0 * 1000), int(y0 * 1000), int(x1 * 1000), int(y1 * 1000)))


def test_gate_area_through_a_via_and_a_contact():
    canvas = Canvas("probe")
    transistor_and_pin(canvas)
    gate, diffusion = antenna.areas(canvas, "Metal2", pin_shape(1.5, 2.3, 2.0, 2.6))
    assert gate == pytest.approx(2.0 * 0.13)
    assert diffusion == 0


def test_drain_area_from_metal1():
    canvas = Canvas("probe")
    transistor_and_pin(canvas)
    gate, diffusion = antenna.areas(canvas, "Metal1", pin_shape(0.7, 1.5, 0.9, 1.8))
    assert gate == 0
    assert diffusion == pytest.approx((1.0 - 0.53) * 2.0)


def test_a_wider_gate_gives_more_area():
    areas = []
    for width in (1.0, 2.0):
        canvas = Canvas("probe")
        transistor_and_pin(canvas, gate_width=width)
        areas.append(antenna.areas(canvas, "Metal2", pin_shape(1.5, 2.3, 2.0, 2.6))[0])
    assert areas == [pytest.approx(0.13), pytest.approx(0.26)]


def test_resistor_body_ends_the_net():
    canvas = Canvas("probe")
    transistor_and_pin(canvas)

    # a poly resistor from the pin's Metal1 to a second gate
    canvas.contact(3.0, 2.45)
    canvas.via("Metal1", 3.0, 2.45)
    canvas.box("Metal2", 1.9, 2.3, 3.2, 2.6)
    canvas.box("GatPoly", 2.8, 2.3, 6.0, 2.6)
    canvas.box("PolyRes", 3.5, 2.2, 5.5, 2.7)
    canvas.box("Activ", 5.5, 0, 6.5, 2.0)
    canvas.box("GatPoly", 5.9, -0.18, 6.03, 2.6)
    gate, _ = antenna.areas(canvas, "Metal2", pin_shape(1.5, 2.3, 2.0, 2.6))
    assert gate == pytest.approx(2.0 * 0.13)


def test_pin_without_metal_fails():
    canvas = Canvas("probe")
    transistor_and_pin(canvas)
    with pytest.raises(antenna.AntennaError, match="no Metal3 under the pin"):
        antenna.areas(canvas, "Metal3", pin_shape(1.5, 2.3, 2.0, 2.6))


def test_a_net_that_keeps_growing_fails(monkeypatch):
    canvas = Canvas("probe")
    transistor_and_pin(canvas)
    monkeypatch.setattr(antenna, "ROUNDS", 1)
    with pytest.raises(antenna.AntennaError, match="still grows after 1 rounds"):
        antenna.areas(canvas, "Metal2", pin_shape(1.5, 2.3, 2.0, 2.6))


def test_via_pad_matches_the_rules():
    assert rules.VIA_PAD == pytest.approx(0.29)
