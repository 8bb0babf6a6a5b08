import importlib.util
from pathlib import Path

import pytest

from bislice.circuits import BIAS

RUNNER = Path(__file__).resolve().parent.parent / "sim" / "bias" / "run_sizing.py"

spec = importlib.util.spec_from_file_location("bias_sizing", RUNNER)
bias_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_sizing)


def sizes(circuit):
    return {device.name: (device.width, device.length, device.fingers)
            for device in circuit.devices if hasattr(device, "fingers")}


def test_drawn_variant_is_the_circuit():
    assert bias_sizing.variant("drawn") == BIAS


def test_saturated_variant_changes_only_the_ota_and_reference_devices():
    drawn, changed = sizes(BIAS), sizes(bias_sizing.variant("saturated"))
    differ = {name for name in drawn if drawn[name] != changed[name]}
    assert differ == {"ota_in_rep", "ota_in_ref", "ota_tail", "otal_in_rep", "otal_in_ref", "otal_tail", "ref_diode"}
    for name in ("ota_tail", "otal_tail"):
        width, length, _ = changed[name]
        assert width / length == pytest.approx(4 * drawn[name][0] / drawn[name][1])
    assert changed["ota_tail"][0] / changed["ref_diode"][0] == pytest.approx(
        drawn["ota_tail"][0] / drawn["ref_diode"][0])


def test_unknown_variant_is_refused():
    with pytest.raises(KeyError):
        bias_sizing.variant("nokit")


def test_tail_current_follows_the_replica_drop(tmp_path):
    """The buffer copies the replica's current density, so its share of I_T equals the replica drop's share of VSW."""
    corner, figures, _ = bias_sizing.run("tt", BIAS, tmp_path)
    assert corner == "tt"
    assert set(figures) == {name for name, _ in bias_sizing.FIGURES}
    assert figures["tail_current_pct"] == pytest.approx(figures["vbn_drop_pct"], abs=1.0)
    assert figures["r_load"] == pytest.approx(1486, rel=0.01)
    assert 0.3 < figures["vbn"] < 0.8
