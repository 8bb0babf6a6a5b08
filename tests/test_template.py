import re

import pytest

from bislice import template as template_module
from bislice.template import TemplateError

TEXT = template_module.DEFAULT_PATH.read_text()


def edited(key, value):
    """The committed template with one key's value replaced, as TOML text."""
    pattern = re.compile(rf"^{re.escape(key)} = .*$", re.M)
    assert len(pattern.findall(TEXT)) == 1, key
    return pattern.sub(f"{key} = {value}", TEXT)


def without(key):
    pattern = re.compile(rf"^{re.escape(key)} = .*\n", re.M)
    assert len(pattern.findall(TEXT)) == 1, key
    return pattern.sub("", TEXT)


def refused(text, key):
    with pytest.raises(TemplateError) as error:
        template_module.parse(text)
    assert str(error.value).startswith(key), str(error.value)


def test_committed_template_loads(template):
    assert template["lane_pitch"] == pytest.approx(template["rows_per_lane"] * template.height)


def test_missing_key_is_named():
    refused(without("slice_height"), "slice_height")
    refused(without("VBN"), "bias_tracks.VBN")


def test_garbled_values_are_named(template):
    refused(edited("slice_height", '"tall"'), "slice_height")
    refused(edited("rail_layer", '"Metal9"'), "rail_layer")
    low, high = template["psd_edges"]
    refused(edited("psd_edges", f"[{high}, {low}]"), "psd_edges")
    refused(edited("bottom", f"{template.height + 1}"), "nwell_edges.bottom")
    refused(edited("rows_per_lane", "2.5"), "rows_per_lane")


def test_value_just_off_the_manufacturing_grid(template):
    grid = template["manufacturing_grid"]
    width = template["rail_width"]
    refused(edited("rail_width", f"{width + grid / 2:.4f}"), "rail_width")
    low, high = template["psd_edges"]
    refused(edited("psd_edges", f"[{low + grid / 2:.4f}, {high}]"), "psd_edges")
    bottom = template["nwell_edges.bottom"]
    refused(edited("bottom", f"{bottom + grid / 2:.4f}"), "nwell_edges.bottom")
    # one whole grid step away is on the grid and loads
    template_module.parse(edited("rail_width", f"{width + grid:.3f}"))


def test_track_just_off_the_track_pitch(template):
    grid = template["manufacturing_grid"]
    refused(edited("INP", f"{template.signal_y('INP') + grid:.3f}"), "signal_tracks.INP")
    refused(edited("VBN", f"{template.bias_y('VBN') + grid:.3f}"), "bias_tracks.VBN")


def test_rail_via_pitch_off_the_width_grid(template):
    pitch = template["rail_vias.pitch"]
    head, table = TEXT.split("[rail_vias]")
    table = re.sub(r"^pitch = .*$", f"pitch = {pitch + template.grid / 2:.2f}", table, flags=re.M)
    refused(head + "[rail_vias]" + table, "rail_vias.pitch")


def test_keys_that_disagree(template):
    pitch = template["track_pitch"]
    refused(edited("lane_pitch", f"{template['lane_pitch'] - pitch:.2f}"), "lane_pitch")
    refused(edited("slice_height", f"{template.height - pitch / 2:.2f}"), "slice_height")


def test_other_kit_and_unknown_key():
    refused(edited("kit", '"nokit"'), "kit")
    refused("spare = 1\n" + TEXT, "spare")


def test_unreadable_input():
    refused("slice_height = = 7", "<text>")
    with pytest.raises(TemplateError):
        template_module.load(template_module.DEFAULT_PATH.parent / "absent.toml")


def test_snap_width(template):
    grid = template.grid
    assert template.snap_width(20 * grid) == pytest.approx(20 * grid)
    assert template.snap_width(20 * grid + 0.001) == pytest.approx(21 * grid)


def test_a_track_off_the_head_feed_is_refused():
    refused(edited("A", "1.26"), "signal_tracks.A")


def test_a_track_on_a_moved_head_feed_is_taken(template):
    text = edited("A", "1.26").replace("[head_feed]\nlayer = \"Metal3\"\nwidth = 0.3\ny = 0.84",
                                       "[head_feed]\nlayer = \"Metal3\"\nwidth = 0.3\ny = 1.26")
    assert template_module.parse(text)["head_feed.y"] == 1.26


# Tracks of the latch and divider

@pytest.mark.parametrize("port, partner", [("CKP", "OUTP"), ("CKN", "OUTN"), ("QP", "INP"), ("QN", "INN")])
def test_clock_and_output_tracks_that_stop_an_abutment_are_refused(template, port, partner):
    moved = f"{template.signal_y(port) - 2 * template['track_pitch']:.2f}"
    refused(edited(port, moved), f"signal_tracks.{port}: differs from signal_tracks.{partner}")


def test_data_tracks_one_track_apart_are_refused_and_two_pass(template):
    pitch = template["track_pitch"]
    refused(edited("DN", f"{template.signal_y('DP') + pitch:.2f}"), "signal_tracks.DN: less than")
    template_module.parse(edited("DN", f"{template.signal_y('DP') + 2 * pitch:.2f}"))
