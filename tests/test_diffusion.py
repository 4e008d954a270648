import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import diffusion  # noqa: E402

DIFF, POLY, NWELL, TAP = (65, 20), (66, 20), (64, 20), (65, 44)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)


def draw(path, diffs, polys, labels=(), mirror=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")

    def rect(pair, x1, y1, x2, y2):
        if mirror:
            x1, x2 = 20 - x2, 20 - x1
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))

    for box in diffs:
        rect(DIFF, *box)
    for box in polys:
        rect(POLY, *box)
    rect(NWELL, -1, -1, 21, 5)

    # a contacted strip at the left end on metal 1, and a well tap on li
    for text, layer, (x1, y1) in labels:
        rect(LICON, x1, y1, x1 + 0.17, y1 + 0.17)
        rect(LI, x1 - 0.1, y1 - 0.1, x1 + 0.27, y1 + 0.27)
        if layer == MET1:
            rect(MCON, x1, y1, x1 + 0.17, y1 + 0.17)
            rect(MET1, x1 - 0.1, y1 - 0.1, x1 + 0.27, y1 + 0.27)
        else:
            rect(TAP, x1 - 0.2, y1 - 0.2, x1 + 0.37, y1 + 0.37)
        x = 20 - x1 - 0.085 if mirror else x1 + 0.085
        cell.shapes(layout.layer(layer[0], 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y1 + 0.085))))
    layout.write(str(path))
    return str(path)


ROW = [(0, 0, 20, 2)]
GATES = [(2, -0.5, 3, 2.5), (12, -0.5, 16, 2.5)]
LABELS = [("VIN", MET1, (0.5, 0.9)), ("VHI", LI, (0.5, 3.5))]


def by_x(gates):
    return sorted(gates, key=lambda gate: gate.x)


# known answer

def test_row_of_two_gates(tmp_path):
    first, second = by_x(diffusion.measure(draw(tmp_path / "row.gds", ROW, GATES, LABELS)))
    assert (first.w, first.l, first.sa, first.sb) == (2, 1, 2, 17)
    assert (second.w, second.l, second.sa, second.sb) == (2, 4, 12, 4)
    assert first.ends == ("VIN", None) and second.ends == (None, None)
    assert first.bulk == "VHI" and first.gate is None


def test_mirror_image_swaps_sa_and_sb(tmp_path):
    first, second = by_x(diffusion.measure(draw(tmp_path / "mirror.gds", ROW, GATES, LABELS, mirror=True)))
    assert (first.l, first.sa, first.sb) == (4, 4, 12)
    assert (second.l, second.sa, second.sb) == (1, 17, 2)
    assert second.ends == (None, "VIN")


def test_channel_along_y(tmp_path):
    (gate,) = diffusion.measure(draw(tmp_path / "column.gds", [(0, 0, 2, 20)], [(-0.5, 5, 2.5, 6)]))
    assert (gate.w, gate.l, gate.sa, gate.sb) == (2, 1, 5, 14)


def test_gate_outside_a_well_has_no_bulk(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("t")
    cell.shapes(layout.layer(*DIFF)).insert(db.DBox(0, 0, 10, 2))
    cell.shapes(layout.layer(*POLY)).insert(db.DBox(3, -0.5, 4, 2.5))
    layout.write(str(tmp_path / "bare.gds"))
    (gate,) = diffusion.measure(str(tmp_path / "bare.gds"))
    assert gate.bulk is None and (gate.sa, gate.sb) == (3, 6)


# bad input

@pytest.mark.parametrize("diffs, polys, message", [
    (ROW, [(2, -0.5, 3, 1.0)], "sides"),                                # poly ends inside the diffusion
    (ROW, [(-0.5, -0.5, 1, 2.5)], "sides"),                             # gate at the end of its diffusion
    ([(0, 0, 20, 1), (1, 1, 20, 2)], [(5, -0.5, 6, 2.5)], "square"),    # diffusion end not square
    (ROW, [(2, -0.5, 3, 2.5), (3, 0.5, 4, 2.5)], "rectangle"),          # gate not a rectangle
    (ROW, [], "no gate"),
])
def test_garbled_layout_fails(tmp_path, diffs, polys, message):
    with pytest.raises(ValueError, match=message):
        diffusion.measure(draw(tmp_path / "bad.gds", diffs, polys))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no layout file"):
        diffusion.measure(str(tmp_path / "none.gds"))


def test_file_that_is_no_layout_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(ValueError, match="not a readable layout"):
        diffusion.measure(str(path))
