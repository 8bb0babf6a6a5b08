import pytest

from bislice import template as template_module
from bislice.template import TemplateError

TEXT = template_module.DEFAULT_PATH.read_text()


def edited(old, new):
    assert old in TEXT, old
    return TEXT.replace(old, new, 1)


def refused(text, key):
    with pytest.raises(TemplateError) as error:
        template_module.parse(text)
    assert str(error.value).startswith(key), str(error.value)


def test_committed_template_loads():
    template = template_module.load()
    assert template.height == 7.56
    assert template["lane_pitch"] == pytest.approx(3 * template.height)


def test_missing_key_is_named():
    refused(edited("slice_height = 7.56\n", ""), "slice_height")
    refused(edited("VBN = 3.36\n", ""), "bias_tracks.VBN")


def test_garbled_values_are_named():
    refused(edited("slice_height = 7.56", 'slice_height = "tall"'), "slice_height")
    refused(edited('rail_layer = "Metal1"', 'rail_layer = "Metal9"'), "rail_layer")
    refused(edited("nwell_edges = [4.2, 7.95]", "nwell_edges = [7.95, 4.2]"), "nwell_edges")
    refused(edited("rows_per_lane = 3", "rows_per_lane = 2.5"), "rows_per_lane")


def test_value_just_off_the_manufacturing_grid():
    refused(edited("rail_width = 0.44", "rail_width = 0.4425"), "rail_width")
    refused(edited("nwell_edges = [4.2, 7.95]", "nwell_edges = [4.2025, 7.95]"), "nwell_edges")
    # one grid step away is on the grid and loads
    template_module.parse(edited("rail_width = 0.44", "rail_width = 0.445"))


def test_track_just_off_the_track_pitch():
    refused(edited("INP = 5.88", "INP = 5.885"), "signal_tracks.INP")
    refused(edited("VBN = 3.36", "VBN = 3.365"), "bias_tracks.VBN")


def test_keys_that_disagree():
    refused(edited("lane_pitch = 22.68", "lane_pitch = 22.26"), "lane_pitch")
    refused(edited("slice_height = 7.56", "slice_height = 7.5"), "slice_height")


def test_other_kit_and_unknown_key():
    refused(edited('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit")
    refused("spare = 1\n" + TEXT, "spare")


def test_unreadable_input():
    refused("slice_height = = 7.56", "<text>")
    with pytest.raises(TemplateError):
        template_module.load(template_module.DEFAULT_PATH.parent / "absent.toml")


def test_snap_width(template):
    assert template.snap_width(9.6) == pytest.approx(9.6)
    assert template.snap_width(9.601) == pytest.approx(10.08)
