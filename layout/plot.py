import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chg_core  # noqa: E402

LABEL_LAYERS = {(69, 5): "metal 2", (70, 5): "metal 3", (71, 5): "metal 4"}


def region(layout, cell, pair):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    shapes.merge()
    return shapes


def boxes(shapes, unit):
    return [db.DBox(p.bbox().left * unit, p.bbox().bottom * unit, p.bbox().right * unit, p.bbox().top * unit)
            for p in shapes.each()]


def outline(axes, box, colour, fill=None, width=1.0, style="-"):
    axes.add_patch(patches.Rectangle((box.left, box.bottom), box.width(), box.height(), linewidth=width,
                                     linestyle=style, edgecolor=colour, facecolor=fill or "none"))


def floorplan(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    unit = layout.dbu
    core = cell.dbbox()

    wells = sorted(boxes(region(layout, cell, (64, 20)), unit), key=lambda box: -box.area())
    array = wells[0]
    substrate_tap = region(layout, cell, (65, 44)) & region(layout, cell, (94, 20))
    ring = max(boxes(substrate_tap, unit), key=lambda box: box.area())
    equaliser = db.DBox()
    for box in boxes(region(layout, cell, (65, 20)), unit):
        if box.left > ring.right:
            equaliser += box
    capacitors = boxes(region(layout, cell, (89, 44)), unit)
    kelvin = [box for box in boxes(region(layout, cell, (71, 20)), unit)
              if box.height() < 5 and box.left > array.left + 50]
    labels = []
    for pair, metal in LABEL_LAYERS.items():
        for shape in cell.begin_shapes_rec(layout.layer(*pair)).each():
            if shape.shape().is_text():
                text = shape.shape().dtext.transformed(shape.dtrans())
                labels.append((text.string, text.x, text.y, metal))
    metals = {metal: boxes(region(layout, cell, (pair[0], 20)), unit) for pair, metal in LABEL_LAYERS.items()}
    return core, array, ring, equaliser, capacitors, kelvin, labels, metals


def pattern():
    grid = []
    for row in range(chg_core.ROWS):
        codes = {"A": 0, "B": 1, "S": 2}
        grid.append([codes[chg_core.segment_of(row, column)] for column in range(chg_core.COLUMNS)])
    return grid


def main(gds, png):
    core, array, ring, equaliser, capacitors, kelvin, labels, metals = floorplan(gds)
    figure = plt.figure(figsize=(10, 5.6), dpi=100)
    axes = figure.add_axes([0.04, 0.42, 0.92, 0.52])

    # outline and its dimensions
    outline(axes, core, "black", width=1.2)
    axes.annotate("", (core.left, core.bottom - 9), (core.right, core.bottom - 9),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text((core.left + core.right) / 2, core.bottom - 13, "%.1f um" % core.width(), ha="center", va="top")
    axes.annotate("", (core.left - 9, core.bottom), (core.left - 9, core.top),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text(core.left - 12, (core.bottom + core.top) / 2, "%.1f um" % core.height(), ha="right",
              va="center", rotation=90)

    # blocks
    outline(axes, ring, "#7a5c00", width=1.0)
    outline(axes, array, "#2a6fb0", fill="#dceaf7")
    axes.text(array.left + 0.25 * array.width(), array.center().y, "pass array and sense unit (VHI well)\n"
              "29 rows of 69 units, dummy rows and end dummies", ha="center", va="center", fontsize=8)
    axes.text(ring.left + 2, ring.bottom + 1.5, "substrate tap ring (GND)", fontsize=7, color="#7a5c00",
              va="bottom")
    outline(axes, equaliser, "#3c8d3c", fill="#e2f2e2")
    axes.text(equaliser.center().x, equaliser.center().y, "equaliser", ha="center", va="center", fontsize=8,
              rotation=90)
    for box in capacitors:
        outline(axes, box, "#b05a2a", fill="#f7e3d7")
        axes.text(box.center().x, box.center().y, "MIM\n25 x 25", ha="center", va="center", fontsize=6)
    for box in kelvin:
        axes.plot([box.left, box.right], [box.center().y] * 2, color="#c0392b", linewidth=1.6)
    sense = min(kelvin, key=lambda box: box.left)
    axes.plot(sense.left, sense.center().y, "o", color="#c0392b", markersize=4)
    axes.text(sense.left + 40, sense.center().y + 3, "Kelvin lines (metal 4): SENSE and BAT",
              fontsize=7, color="#c0392b", va="bottom")

    # pins, neighbours on one metal named together above the outline
    groups = []
    for text, x, y, metal in sorted(labels, key=lambda label: (label[3], label[1])):
        axes.plot(x, y, "s", color="black", markersize=3)
        if groups and groups[-1][2] == metal and x - groups[-1][1] < 20 and abs(y - groups[-1][3]) < 20:
            groups[-1][0].append(text)
            continue
        groups.append(([text], x, metal, y))
    for names, x, metal, y in groups:
        # a pin on a wide metal gives the width that the level above must meet
        wide = [box for box in metals[metal] if box.contains(db.DPoint(x, y)) and metal == "metal 4"]
        if wide:
            metal += ", %.2f um wide" % min(box.height() for box in wide)
        if y > core.bottom + 0.8 * core.height():
            side = "right" if x > core.right - 60 else "left" if x < core.left + 60 else "center"
            axes.text(x, core.top + 3, "%s (%s)" % (", ".join(names), metal), fontsize=7, va="bottom", ha=side)
        else:
            axes.text(x + 3, y, "%s (%s)" % (", ".join(names), metal), fontsize=7, va="center")

    axes.set_xlim(core.left - 30, core.right + 8)
    axes.set_ylim(core.bottom - 25, core.top + 14)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("chg_core floorplan, %.0f um2" % core.area(), fontsize=10)

    # the unit map of segment A, segment B and the sense unit
    inset = figure.add_axes([0.07, 0.08, 0.50, 0.28])
    inset.imshow(pattern(), cmap=ListedColormap(["#2a6fb0", "#dceaf7", "#c0392b"]), origin="lower",
                 interpolation="nearest", aspect="auto")
    inset.set_xticks([0, chg_core.CENTRE_COLUMN, chg_core.COLUMNS - 1])
    inset.set_yticks([0, chg_core.CENTRE_ROW, chg_core.ROWS - 1])
    inset.tick_params(labelsize=7)
    inset.set_xlabel("unit column", fontsize=7)
    inset.set_ylabel("unit row", fontsize=7)
    key = [patches.Patch(color="#2a6fb0", label="A (500)"), patches.Patch(color="#dceaf7", label="B (1500)"),
           patches.Patch(color="#c0392b", label="sense")]
    inset.legend(handles=key, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)

    figure.text(0.72, 0.33, "Every row is one diffusion: an end dummy,\n34 units, an off finger on VHI, "
                "the centre\nunit, an off finger, 34 units and an end\ndummy. The sense unit is the "
                "centre unit\nof the middle row.", fontsize=7, va="top")
    os.makedirs(os.path.dirname(png), exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
