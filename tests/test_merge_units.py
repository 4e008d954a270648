import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_units  # noqa: E402
from diffusion import Gate  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_units.py")
MERGED = os.path.join(os.path.dirname(__file__), "..", "build", "extracted", "chg_core_merged.spice")


def merged_devices(path, gates=()):
    with open(path) as handle:
        lines, before, after = merge_units.merge(handle.readlines(), gates)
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
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "none.gds"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# sa and sb from the layout

def unit(sa, sb, gate="GA", ends=("BAT", "VIN"), l=7.0):
    return Gate(x=0, y=0, w=3.5, l=l, sa=sa, sb=sb, gate=gate, ends=ends, bulk="VHI")


# the row's four units in two mirror pairs, the sense unit with an unlabelled drain, the dummy
ROW = [unit(7.58, 29.45), unit(14.87, 22.16, ends=("VIN", "BAT")), unit(22.16, 14.87),
       unit(29.45, 7.58, ends=("VIN", "BAT")), unit(18.2, 18.2, ends=(None, "VIN")),
       unit(0.29, 36.74, gate="VIN", ends=("VIN", "VIN"))]
WELL_CASE = os.path.join(CASES, "merge_units_well.spice")


def test_classes_split_by_sa_and_sb():
    lines, before, after, devices = merged_devices(WELL_CASE, ROW)
    assert before == 7 and after == 5
    assert devices["X0"][1]["m"] == 2 and (devices["X0"][1]["sa"], devices["X0"][1]["sb"]) == (7.58, 29.45)
    assert devices["X0_1"][1]["m"] == 2 and (devices["X0_1"][1]["sa"], devices["X0_1"][1]["sb"]) == (14.87, 22.16)
    assert devices["X0_1"][1]["mult"] == 2 and devices["X0_1"][0] == ["BAT", "GA", "VIN", "VHI"]
    assert (devices["X4"][1]["sa"], devices["X4"][1]["m"]) == (18.2, 1)
    assert (devices["X5"][1]["sa"], devices["X5"][1]["sb"]) == (0.29, 36.74)
    assert "sa" not in devices["X6"][1]


def test_devices_on_one_net_become_one_instance():
    lines = open(WELL_CASE).readlines()
    for number in (7, 8):
        lines.insert(8, "X%d VHI VHI VHI VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7\n"
                     % number)
    gates = ROW + [unit(0.29, 2.0, gate="VHI", ends=("VHI", "VHI")),
                   unit(9.0, 0.29, gate="VHI", ends=("VHI", "VHI"))]
    merged, before, after = merge_units.merge(lines, gates)
    inert = [line for line in merged if line.startswith("X") and line.split()[1:5] == ["VHI"] * 4]
    assert before == 9 and after == 6 and len(inert) == 1
    params = dict(word.split("=") for word in inert[0].split() if "=" in word)
    assert params["m"] == "2" and params["sa"] == params["sb"]
    # mean of 1/(sa + l/2) + 1/(sb + l/2) over the two: (0.2639 + 0.1818 + 0.0800 + 0.2639) / 2
    assert float(params["sa"]) == pytest.approx(2 / 0.39477 - 3.5, abs=0.01)


def test_order_of_the_gates_does_not_matter():
    forward = merged_devices(WELL_CASE, ROW)[0]
    backward = merged_devices(WELL_CASE, list(reversed(ROW)))[0]
    assert forward == backward


@pytest.mark.parametrize("gates", [
    ROW[1:],                                            # a unit missing from the layout
    ROW + [unit(3.0, 40.0)],                            # a unit missing from the extraction
    ROW[:4] + [unit(18.2, 18.2, gate="GB", ends=(None, "VIN")), ROW[5]],   # sense gate on another net
    [gate._replace(l=6.5) if gate.ends[0] is None else gate for gate in ROW],  # sense length differs
    [],
])
def test_layout_and_extraction_that_disagree_fail(gates):
    with pytest.raises(ValueError, match="gates in the layout"):
        merged_devices(WELL_CASE, gates)


def test_two_inner_nets_in_one_class_fail():
    lines = open(WELL_CASE).readlines()
    lines.insert(7, "X7 other GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7\n")
    with pytest.raises(ValueError, match="one drawn class"):
        merge_units.merge(lines, ROW + [unit(18.2, 18.2, ends=(None, "VIN"))])


def test_device_that_already_carries_sa_fails():
    lines = [line.replace("X0 BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5",
                          "X0 BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 sa=1")
             for line in open(WELL_CASE).readlines()]
    with pytest.raises(ValueError, match="already carries"):
        merge_units.merge(lines, ROW)


# the merged core that the benches simulate (make layout writes it)

def test_merged_core_carries_sa_and_sb_on_every_array_device():
    assert os.path.isfile(MERGED), "no merged netlist: run make layout"
    counts = {}
    for line in open(MERGED):
        words = line.split()
        if not line.startswith("X") or "sky130_fd_pr__pfet_g5v0d10v5" not in words or words[4] != "VHI":
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        assert float(params["sa"]) > 0 and float(params["sb"]) > 0, line
        segment = (words[2], tuple(sorted((words[1], words[3]))))
        counts[segment] = counts.get(segment, 0) + int(params["m"])
    assert counts[("GA", ("BAT", "VIN"))] == 500
    assert counts[("GB", ("BAT", "VIN"))] == 1500
    assert counts[("GA", ("VIN", "sense"))] == 1
