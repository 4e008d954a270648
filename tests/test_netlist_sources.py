import glob
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError  # noqa: E402
from stress import logical_lines  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

# element letters with no layout counterpart: independent, controlled and behavioural sources,
# ideal switches, ideal delay lines and XSPICE code models
IDEAL = {
    "v": "independent source", "i": "independent source",
    "e": "controlled source", "f": "controlled source", "g": "controlled source",
    "h": "controlled source", "b": "behavioural source",
    "s": "ideal switch", "w": "ideal switch",
    "t": "ideal delay line", "a": "code model",
}


def ideal_elements(path):
    """(cell, element, kind) of every ideal element of a netlist, with the subcircuit that holds it."""
    found, cell = [], None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0].startswith(".ends"):
            cell = None
        elif words[0][0] in IDEAL:
            found.append((cell, words[0], IDEAL[words[0][0]]))
    return found


def product_netlists(root=ROOT):
    paths = sorted(glob.glob(os.path.join(root, "spice", "*.spice")))
    if not paths:
        raise FileNotFoundError(f"no product netlist in {root}/spice")
    return paths


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return str(path)


def test_product_netlists_hold_no_ideal_element():
    found = [(os.path.basename(path),) + element for path in product_netlists() for element in ideal_elements(path)]
    assert found == []


def test_every_kind_is_found(tmp_path):
    path = netlist(tmp_path, """.subckt cell A B GND
VTIE a GND 0
ibias b GND 1u
E1 a GND b GND 2
Fcopy a GND VTIE 1
G1 a GND b GND 1m
H1 a GND VTIE 1k
Bexpr a GND v=v(b)*2
S1 a b c GND sw
W1 a b VTIE csw
T1 a GND b GND z0=50 td=1n
Agate [a] [b] inverter
.ends cell
""")
    kinds = [kind for _, _, kind in ideal_elements(path)]
    assert kinds == ["independent source"] * 2 + ["controlled source"] * 4 + [
        "behavioural source", "ideal switch", "ideal switch", "ideal delay line", "code model"]
    assert {cell for cell, _, _ in ideal_elements(path)} == {"cell"}


def test_kit_devices_comments_and_continuations_pass(tmp_path):
    path = netlist(tmp_path, """.subckt cell A B GND
* VTIE a GND 0 is only a comment
XN a B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 $ V after a dollar sign is a comment
+ ad=0.5 as=0.5
XR a b GND sky130_fd_pr__res_high_po_0p35 l=10
.ends cell
""")
    assert ideal_elements(path) == []


def test_source_after_ends_is_found_outside_cells(tmp_path):
    path = netlist(tmp_path, ".subckt cell A\nXN A A A A nmos\n.ends\nVTOP a 0 1\n")
    assert ideal_elements(path) == [(None, "vtop", "independent source")]


def test_garbled_continuation_fails(tmp_path):
    with pytest.raises(MeasureError):
        ideal_elements(netlist(tmp_path, "+ w=1 l=0.5\n"))


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        product_netlists(str(tmp_path))
    with pytest.raises(MeasureError):
        ideal_elements(str(tmp_path / "absent.spice"))
