import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_units  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_units.py")


def merged_devices(path):
    with open(path) as handle:
        lines, before, after = merge_units.merge(handle.readlines())
    devices = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (words[1:words.index(next(w for w in words if "=" in w)) - 1],
                                 {key: float(value) for key, value in params.items()})
    return lines, before, after, devices


# known answer

def test_units_merge_in_both_orientations():
    lines, before, after, devices = merged_devices(os.path.join(CASES, "merge_units_small.spice"))
    assert (before, after) == (6, 3)
    nets, params = devices["X0"]
    assert nets == ["BAT", "GA", "VIN", "VIN"]
    assert params["m"] == 3 and params["mult"] == 3
    assert params["w"] == 3.5 and params["l"] == 7
    # X1 is reversed, so its source area counts as a drain area and the other way round
    assert params["ad"] == pytest.approx((0.5 + 0.7 + 0.5) / 3)
    assert params["as"] == pytest.approx((0.5 + 1200 + 0.5) / 3)
    assert params["pd"] == pytest.approx((3.8 + 4 + 3.8) / 3)


def test_odd_unit_and_capacitors():
    lines, _, _, devices = merged_devices(os.path.join(CASES, "merge_units_small.spice"))
    assert devices["X3"][1]["l"] == 6.5 and devices["X3"][1]["m"] == 1
    assert devices["X4"][1]["m"] == 2 and devices["X4"][0] == ["GA", "GND"]
    assert "X5" not in devices
    assert "Cw0 BAT GA 4.9e-13" in lines and "Cw1 GA GND 2f" in lines
    assert lines[-1] == ".ends cell"


def test_value_suffixes():
    assert merge_units.value_of("1.2k") == pytest.approx(1200)
    assert merge_units.value_of("2meg") == pytest.approx(2e6)
    assert merge_units.value_of("3.5u") == pytest.approx(3.5e-6)


# bad input

def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merged_devices(os.path.join(CASES, "merge_units_garbled.spice"))


def test_no_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_units.merge(["X0 A B C D model w=1 l=1\n"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
