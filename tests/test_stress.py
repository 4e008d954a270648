import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = """stress test deck
.include cells.spice
.include /somewhere/kit/models.spice
VVIN vin 0 5
XTOP vin vg1 0 pair
.control
tran 1n 1u
.endc
.end
"""

CELLS = """.subckt pair VIN G GND
* thick-oxide pair
XN out G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP out G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1
+ l=0.5 $ split line
XC out GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL low G mid GND inner
.ends
.subckt inner A B S GND
XT A B S GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def write_raw(path, columns, points=None, header_only=False):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    points = len(data) if points is None else points
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        if not header_only:
            handle.write(data.astype("<f8").tobytes())


def write_run(folder, columns, cells=CELLS):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(cells)
    write_raw(folder / "stress.raw", columns)


def waveforms(gate_peak, vg1_dip=0.0, inner_low=0.5, count=201):
    """Input at 5 V and then cut, a gate pulse and a dip, and the output at half the input."""
    time = np.linspace(0, 1e-6, count)
    vin = np.where(time < 0.8e-6, 5.0, 0.0)
    gate = np.where((time > 0.2e-6) & (time < 0.3e-6), gate_peak, 0.0)
    gate = np.where((time > 0.5e-6) & (time < 0.6e-6), -vg1_dip, gate)
    return {"time": time, "v(vin)": vin, "v(vg1)": gate, "v(xtop.out)": 0.5 * vin,
            "v(xtop.low)": np.full(count, inner_low), "v(xtop.mid)": np.full(count, 0.3)}


# netlist

def test_walk_finds_every_mos(tmp_path):
    write_run(tmp_path, waveforms(1.0))
    devices = stress.mos_devices(*stress.read_netlist(str(tmp_path / "run.sp")))
    found = {path: (rating, nodes) for path, rating, nodes in devices}
    assert found == {
        "xtop.xn": ("5v", ["xtop.out", "vg1", "0", "0"]),
        "xtop.xp": ("5v", ["xtop.out", "vg1", "vin", "vin"]),
        "xtop.xl.xt": ("18v", ["xtop.low", "vg1", "xtop.mid", "0"]),
    }


def test_unknown_subcircuit_fails(tmp_path):
    write_run(tmp_path, waveforms(1.0), cells=CELLS.replace("GND inner", "GND nokit_block"))
    with pytest.raises(MeasureError, match="no definition"):
        stress.mos_devices(*stress.read_netlist(str(tmp_path / "run.sp")))


def test_unrated_mos_fails(tmp_path):
    write_run(tmp_path, waveforms(1.0), cells=CELLS.replace("nfet_01v8", "nfet_20v0"))
    with pytest.raises(MeasureError, match="no oxide rating"):
        stress.mos_devices(*stress.read_netlist(str(tmp_path / "run.sp")))


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(MeasureError, match="no such netlist"):
        stress.read_netlist(str(tmp_path / "run.sp"))


# known answer

def test_known_answer(tmp_path):
    # The pmos sees 5 V gate to source while the gate is low. The 1 V gate pulse gives the
    # 1.8 V device 1 V to its bulk, 0.7 V to its source and 0.5 V to its drain.
    write_run(tmp_path, waveforms(1.0))
    figures, lines = stress.stress(str(tmp_path))
    assert figures["max_oxide_v"] == pytest.approx(5.0, abs=1e-9)
    assert figures["max_oxide_18_v"] == pytest.approx(1.0, abs=1e-9)
    assert "xtop.xp gate-source" in lines[0]
    assert "xtop.xl.xt gate-bulk" in lines[1]


def test_worst_picked_in_both_orders(tmp_path):
    # A 6.5 V gate pulse puts the nmos over the pmos, and a dip to -2.5 V then puts the pmos on top.
    write_run(tmp_path, waveforms(6.5))
    figures, lines = stress.stress(str(tmp_path))
    assert figures["max_oxide_v"] == pytest.approx(6.5, abs=1e-9)
    assert "xtop.xn gate-source" in lines[0]

    write_run(tmp_path, waveforms(6.5, vg1_dip=2.5))
    figures, lines = stress.stress(str(tmp_path))
    assert figures["max_oxide_v"] == pytest.approx(7.5, abs=1e-9)
    assert "xtop.xp gate-source" in lines[0]


def test_worst_pair_in_both_orders(tmp_path):
    # gate to drain wins on the 1.8 V device with its drain below ground, gate to bulk with it high
    write_run(tmp_path, waveforms(1.0, inner_low=-1.2))
    figures, lines = stress.stress(str(tmp_path))
    assert figures["max_oxide_18_v"] == pytest.approx(2.2, abs=1e-9)
    assert "xtop.xl.xt gate-drain" in lines[1]
    write_run(tmp_path, waveforms(1.0, inner_low=0.8))
    figures, lines = stress.stress(str(tmp_path))
    assert figures["max_oxide_18_v"] == pytest.approx(1.0, abs=1e-9)
    assert "xtop.xl.xt gate-bulk" in lines[1]


# inputs that must fail

def test_missing_terminal_node_fails(tmp_path):
    columns = waveforms(1.0)
    del columns["v(xtop.low)"]
    write_run(tmp_path, columns)
    with pytest.raises(MeasureError, match=r"xtop\.xl\.xt \(xtop\.low\)"):
        stress.stress(str(tmp_path))


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path, waveforms(1.0))
    os.remove(tmp_path / "stress.raw")
    with pytest.raises(MeasureError, match="no such raw file"):
        stress.stress(str(tmp_path))


def test_truncated_raw_fails(tmp_path):
    write_run(tmp_path, waveforms(1.0))
    write_raw(tmp_path / "stress.raw", waveforms(1.0), header_only=True)
    with pytest.raises(MeasureError, match="shorter"):
        stress.stress(str(tmp_path))


def test_garbled_raw_fails(tmp_path):
    write_run(tmp_path, waveforms(1.0))
    (tmp_path / "stress.raw").write_bytes(b"Title: test\nNo. Variables: two\nVariables:\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        stress.stress(str(tmp_path))


def test_non_finite_value_fails(tmp_path):
    columns = waveforms(1.0)
    columns["v(vg1)"][50] = np.nan
    write_run(tmp_path, columns)
    with pytest.raises(MeasureError, match="non-finite"):
        stress.stress(str(tmp_path))


def test_run_without_input_cut_fails(tmp_path):
    columns = waveforms(1.0)
    columns["v(vin)"] = np.full(len(columns["time"]), 5.0)
    write_run(tmp_path, columns)
    with pytest.raises(MeasureError, match="no input cut"):
        stress.stress(str(tmp_path))


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, waveforms(1.0))
    assert stress.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "max_oxide_v = 5\n" in out
    assert "max_oxide_18_v = 1\n" in out
    os.remove(tmp_path / "stress.raw")
    assert stress.main(["--dir", str(tmp_path)]) == 1


def test_kit_cell_inner_node_is_a_node():
    # a kit cell's inner node ends in #, a branch current in #branch
    columns = stress.node_columns(["time", "xlogic.xhold.a_27_47#", "vvin#branch", "i(vam)", "v(vin)"])
    assert columns == {"time": 0, "xlogic.xhold.a_27_47#": 1, "vin": 4}
